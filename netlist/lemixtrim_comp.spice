.subckt lemixtrim_comp VDD VSS PD INP INN CLK CEN SWAP COMP

* local inverters and the clock gate, minimum logic; the gate drives the latch's tail and
* its four reset devices
xiswn swapb SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.069 pd=1.46 ps=0.75
xiswp swapb SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.139 pd=2.3 ps=1.17
xicen cenb CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.069 pd=1.46 ps=0.75
xicep cenb CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.139 pd=2.3 ps=1.17
xgckn1 clkgb CLK gck1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.139 pd=2.3 ps=1.17
xgckn2 gck1 CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.139 as=0.26 pd=1.17 ps=2.3
xgckp1 clkgb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.139 as=0.139 pd=1.17 ps=1.17
xgckp2 clkgb CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.139 as=0.139 pd=1.17 ps=1.17
xickn clkg clkgb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.31 as=0.31 pd=2.62 ps=2.62
xickp clkg clkgb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.62 as=0.62 pd=4.62 ps=4.62

* cross switch. low-vt devices keep 0.5 v of overdrive at 1.14 v inputs, 1.62 v and -40 c,
* where a standard pfet keeps under 0.1 v; w=1.5 holds the switches to about 7 ff of each
* input's 20, for about 60 uv of noise. one strip with ap on its two ends, drawn in full as the
* kit's 0.25 um source/drain length leaves nothing to cut, and each input and an shared in the
* middle
xsw1 ap SWAP INP VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.3975 as=0.21 pd=3.53 ps=1.78
xsw2 an SWAP INN VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
xsw3 an swapb INP VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.21 as=0.21 pd=1.78 ps=1.78
xsw4 ap swapb INN VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.3975 as=0.21 pd=3.53 ps=1.78

* tail leg on pd, four fingers of the bias mirror's 0.625 ua, switched at its drain. the
* tail's gates charge from this leg when cen rises, so the leg is wide enough and the tail
* short enough to settle the preamp within the idle decision period
xmleg lega PD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=5.28 as=6.44 pd=33.3 ps=41.6
xmlsw ndiode cenb lega VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.31 as=0.31 pd=2.62 ps=2.62
xmnd ndiode ndiode VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.31 as=0.165 pd=2.62 ps=1.33
xmnoff ndiode cenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.069 pd=1.46 ps=0.75

* tail, 16 fingers of the diode for 40 ua, about 70 ff of gate in all; the pair's noise
* falls as its current rises, and the loads fall with it to hold the gain and headroom
xmtail tail ndiode VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=16 ad=2.64 as=2.79 pd=21.3 ps=22.6

* cascode bias, one finger on pd into a long diode that sits on the tail node, so the
* cascode gates follow the input common mode; the diode runs at about 30 times the
* cascodes' current density and leaves the pair 0.15 to 0.25 v of drain room
xmcb cbleg PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=1.32 pd=16.6 ps=8.33
xmcsw vcas cenb cbleg VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.31 as=0.31 pd=2.62 ps=2.62
xmca vcas vcas tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
xmcoff vcas cenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.069 pd=1.46 ps=0.75

* input pair near weak inversion (gm/id about 20) at the largest area that keeps each input
* within 20 ff at 40 ua, about 4 mv of offset sigma; the cascodes, at the pair's current, hold its
* drains so that the miller part stays near cgd
xm1 d1 ap tail VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.25 nf=2 ad=1.25 as=1.25 pd=8.26 ps=8.26
xm2 d2 an tail VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.25 nf=2 ad=1.25 as=1.25 pd=8.26 ps=8.26
* dummies at the ends of the pair's strip, off, on the diffusion of d1
xmd1 d1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.25 nf=1 ad=0.627 as=1.18 pd=4.13 ps=8.22
xmd2 d1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.25 nf=1 ad=0.627 as=1.18 pd=4.13 ps=8.22
xm3 on vcas d1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
xm4 op vcas d2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.24 as=1.24 pd=8.62 ps=8.62

* loads, about 34 kohm a side in three straight segments; 0.68 v of drop at 20 ua a side
xrlp1 VDD rlp1 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrlp2 rlp1 rlp2 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrlp3 rlp2 op VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrln1 VDD rln1 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrln2 rln1 rln2 VSS sky130_fd_pr__res_high_po w=0.35 l=11.5
xrln3 rln2 on VSS sky130_fd_pr__res_high_po w=0.35 l=11.5

* low-pass against the loads, about 0.18 pf a side, so that with the drawn wiring (about 14 fF
* more on each output) it stays near 8 ns at tt and 9 ns at ss; top plate on the output
xcfp op VSS sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
xcfn on VSS sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4

* strongarm latch on the low-pass outputs, inputs at l=0.3 since the preamp's gain divides
* their offset at the pins; the rest near minimum, since it resolves within about 1 ns. the
* tail is two fingers, one each side of the axis
xlt sx clkg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.62 as=0.62 pd=5.24 ps=5.24
xlip xp op sx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.62 as=0.33 pd=4.62 ps=2.33
xlin xn on sx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.62 as=0.33 pd=4.62 ps=2.33
xlnp la lb xp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.31 as=0.31 pd=2.62 ps=2.62
xlnn lb la xn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.31 as=0.31 pd=2.62 ps=2.62
xlpp la lb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.31 as=0.165 pd=2.62 ps=1.33
xlpn lb la VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.31 as=0.165 pd=2.62 ps=1.33
xlra la clkg VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.069 pd=1.46 ps=0.75
xlrb lb clkg VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.069 pd=1.46 ps=0.75
xlrp xp clkg VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.069 pd=1.46 ps=0.75
xlrn xn clkg VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.069 pd=1.46 ps=0.75

* buffers, so that the latch's outputs see the same load whatever the sr latch holds
xbaan ja la VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
xbaap ja la VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.3 ps=2.3
xbabn jb lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
xbabp jb lb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.3 ps=2.3
xbsan sa ja VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.3 ps=2.3
xbsap sa ja VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.521 as=0.521 pd=3.98 ps=3.98
xbsbn sb jb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.3 ps=2.3
xbsbp sb jb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.521 as=0.521 pd=3.98 ps=3.98

* sr latch, cleared by cen low
xsqn1 q sa sq1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.139 pd=2.3 ps=1.17
xsqn2 sq1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.139 as=0.139 pd=1.17 ps=1.17
xsqp1 q sa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.139 as=0.26 pd=1.17 ps=2.3
xsqp2 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.139 as=0.139 pd=1.17 ps=1.17
xsbn1 qb sb sb1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.391 as=0.208 pd=3.14 ps=1.59
xsbn2 sb1 q sb2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.208 as=0.208 pd=1.59 ps=1.59
xsbn3 sb2 CEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.208 as=0.391 pd=1.59 ps=3.14
xsbp1 qb sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.139 as=0.139 pd=1.17 ps=1.17
xsbp2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.139 as=0.139 pd=1.17 ps=1.17
xsbp3 qb CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.139 pd=2.3 ps=1.17

* output inverter, between the kit's inv_1 and inv_2, for the wire and a cell's input
xion COMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.26 as=0.139 pd=2.3 ps=1.17
xiop COMP qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.521 as=0.521 pd=3.98 ps=3.98

.ends lemixtrim_comp
