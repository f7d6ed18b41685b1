.subckt lemixtrim_gm VSS GRFP GRFN NBIAS IOP ION

* rf pair, gm/id near 13 at 0.4 mA, 3.2 um fingers like the bias replica
xm1 IOP GRFP SP VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=20 ad=9.28 as=10.21 pd=69.8 ps=76.78
xm2 ION GRFN SN VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=20 ad=9.28 as=10.21 pd=69.8 ps=76.78

* degeneration, about 85 ohm in four 3 um segments, gm x rdeg/2 near 0.26
xrdeg1 SP SN VSS sky130_fd_pr__res_high_po w=3 l=1.9
xrdeg2 SP SN VSS sky130_fd_pr__res_high_po w=3 l=1.9
xrdeg3 SP SN VSS sky130_fd_pr__res_high_po w=3 l=1.9
xrdeg4 SP SN VSS sky130_fd_pr__res_high_po w=3 l=1.9

* split tails, 40 fingers of the reference diode each, l=2 for low gm and noise
xm3 SP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.2
xm4 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.2

.ends lemixtrim_gm
