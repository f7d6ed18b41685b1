.subckt lemixtrim_bias VDD VSS IREF RFP RFN LOP LON GRFP GRFN GLOP GLON NBIAS NDAC PD

* junctions as drawn, a column shared by two fingers split between them

* tail reference, one 7 um finger against 40 in each tail, widest width bin, on its own
* diffusion between the two feed fingers
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=2.17 pd=14.62 ps=14.62

* nbias filter, corner near 20 mhz
xrnb IREF NBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=20
xcnb NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* 20 ua into the pmos mirror, two reference fingers, one each side of xmref on its own
* diffusion, so two devices: nf=2 would model a shared drain and reads 0.4 % high at ss
xmn1a PD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xmn1b PD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdref1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdref2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33

* pmos mirror at w/l 128 for about 0.1 v of vdsat, since xmp1 keeps only 0.2 v of drain room
* at 1.62 v; l=2 holds the replica current within 5 % while that room swings by 0.35 v;
* finger pairs in a b c b a units over two rows, so the three outputs share one centroid
xmp0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=42.24 as=42.24 pd=266.56 ps=266.56
xdp1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=1.32 pd=16.62 ps=8.33
xdp2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=1.32 pd=16.62 ps=8.33
xdp3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=1.32 pd=16.62 ps=8.33
xdp4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=1.32 pd=16.62 ps=8.33

* replica stack near 20 ua, r_lo sets vcmlo about 0.24 v above vcmrf
xmp1 VCMLO PD VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=42.24 as=42.24 pd=266.56 ps=266.56
xrlo VCMLO VCMRF VSS sky130_fd_pr__res_high_po w=0.69 l=24
xmrep VCMRF VCMRF VT VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.992 as=0.992 pd=7.02 ps=7.02
xrtail VT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=34

* common-mode decoupling, over the pmos mirror
xcrf VCMRF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xclo VCMLO VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* dac reference, 22 units of 7 um by 4 um at 10 ua, a dummy at each end of its row
xmp2 NDAC PD VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=21.12 as=21.12 pd=133.28 ps=133.28
xmdac NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=154 l=4 nf=22 ad=25.41 as=25.41 pd=161.26 ps=161.26
xddac1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xddac2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33

* rf coupling, 2 pf against about 0.1 pf of gate; top plate on the gate, since the met3
* bottom plate carries the larger parasitic to the vss shield below and the 50 ohm pin drives
* it; 26 x 37 um, within 0.2 % of a 31 x 31 um square, so that the four stand in one row
xccrp GRFP RFP sky130_fd_pr__cap_mim_m3_1 w=26 l=37
xccrn GRFN RFN sky130_fd_pr__cap_mim_m3_1 w=26 l=37
xrbrp VCMRF GRFP VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrbrn VCMRF GRFN VSS sky130_fd_pr__res_high_po w=0.69 l=20

* lo coupling, as the rf
xcclp GLOP LOP sky130_fd_pr__cap_mim_m3_1 w=26 l=37
xccln GLON LON sky130_fd_pr__cap_mim_m3_1 w=26 l=37
xrblp VCMLO GLOP VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrbln VCMLO GLON VSS sky130_fd_pr__res_high_po w=0.69 l=20

.ends lemixtrim_bias
