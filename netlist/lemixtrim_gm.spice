.subckt lemixtrim_gm VSS GRFP GRFN NBIAS IOP ION SP SN

* rf pair, gm/id near 13 at 0.4 mA, 3.2 um fingers like the bias replica, junctions as drawn
xm1 IOP GRFP SP VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=20 ad=10.56 as=16.13 pd=70.6 ps=112.5
xm2 ION GRFN SN VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=20 ad=10.56 as=16.13 pd=70.6 ps=112.5
xdgm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.93 as=0.93 pd=7 ps=7
xdgm2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.93 as=0.93 pd=7 ps=7
xdgm3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.93 as=0.93 pd=7 ps=7
xdgm4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.93 as=0.93 pd=7 ps=7

* degeneration, about 85 ohm in four segments at the kit's 2.85 um width, gm x rdeg/2 near 0.26
xrdeg1 SP SN VSS sky130_fd_pr__res_high_po w=2.85 l=1.74
xrdeg2 SP SN VSS sky130_fd_pr__res_high_po w=2.85 l=1.74
xrdeg3 SP SN VSS sky130_fd_pr__res_high_po w=2.85 l=1.74
xrdeg4 SP SN VSS sky130_fd_pr__res_high_po w=2.85 l=1.74

* split tails, 40 fingers of the reference diode each, l=2 for low gm and noise; the 80
* fingers stand in four sub-rows of 20, each with a dummy at both ends
xm3 SP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=46.2 as=50.82 pd=293.2 ps=322.52
xm4 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=46.2 as=50.82 pd=293.2 ps=322.52
xdtail1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62
xdtail2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62
xdtail3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62
xdtail4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62
xdtail5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62
xdtail6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62
xdtail7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62
xdtail8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62

.ends lemixtrim_gm
