* a comparator as magic writes one: numbered devices, a wrapped resistor, nets by label
.subckt lemixtrim_comp VDD VSS PD INP INN CLK CEN SWAP COMP
X0 ap SWAP INP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.83 as=0.25 ps=1.83 w=1.5 l=0.35
X1 INN swapb ap VDD sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.83 as=0.25 ps=1.83 w=1.5 l=0.35
X2 d1 ap tail VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.66 as=1.24 ps=8.62 w=4 l=0.25
X3 VDD rl1 VSS sky130_fd_pr__res_high_po_0p35 l=16.1
X4 op VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.62 ps=4.62 w=2 l=0.15
C0 op VSS 1.2f
.ends
