.subckt lemixtrim_bias VDD VSS IREF RFP RFN LOP LON GRFP GRFN GLOP GLON NBIAS NDAC

* tail reference, one 7 um finger against 40 in each tail, widest width bin
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* nbias filter, corner near 20 MHz
xrnb IREF NBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=20
xcnb NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* 20 uA into the pmos mirror, two reference fingers
xmn1 PD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* pmos mirror at w/l 128 for about 0.1 V of vdsat, since xmp1 keeps only 0.2 V of drain room
* at 1.62 V; l=2 holds the replica current within 5 % while that room swings by 0.35 V
xmp0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86

* replica stack near 20 uA, r_lo sets vcmlo about 0.24 V above vcmrf
xmp1 VCMLO PD VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
xrlo VCMLO VCMRF VSS sky130_fd_pr__res_high_po w=0.69 l=24
xmrep VCMRF VCMRF VT VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrtail VT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=34

* common-mode decoupling
xcrf VCMRF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xclo VCMLO VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* dac reference, 22 units of 7 um by 4 um at 10 uA
xmp2 NDAC PD VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmdac NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=154 l=4 nf=22 ad=22.33 as=24.36 pd=160.4 ps=175

* rf coupling, 2 pF against about 0.1 pF of gate
xccrp RFP GRFP sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xccrn RFN GRFN sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrbrp VCMRF GRFP VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrbrn VCMRF GRFN VSS sky130_fd_pr__res_high_po w=0.69 l=20

* lo coupling
xcclp LOP GLOP sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xccln LON GLON sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrblp VCMLO GLOP VSS sky130_fd_pr__res_high_po w=0.69 l=20
xrbln VCMLO GLON VSS sky130_fd_pr__res_high_po w=0.69 l=20

.ends lemixtrim_bias
