.subckt lemixtrim_quad VSS GLOP GLON IOP ION OUTP OUTN

* switches, 0.2 mA each at the crossing, wide for a sharp lo transition
xm5 OUTP GLOP IOP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xm6 OUTN GLON IOP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xm7 OUTN GLOP ION VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xm8 OUTP GLON ION VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

xdquad1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdquad2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdquad3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdquad4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends lemixtrim_quad
