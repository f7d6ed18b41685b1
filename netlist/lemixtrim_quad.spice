.subckt lemixtrim_quad VSS GLOP GLON IOP ION OUTP OUTN

* switches, 0.2 mA each at the crossing, wide for a sharp lo transition
xm5 OUTP GLOP IOP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xm6 OUTN GLON IOP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xm7 OUTN GLOP ION VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xm8 OUTP GLON ION VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

.ends lemixtrim_quad
