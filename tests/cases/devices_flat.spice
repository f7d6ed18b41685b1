* the small macro of devices_cells.spice as one flat extraction: devices renumbered, each
* block's inner nets prefixed with its instance, written by hand from that file
.subckt lemixtrim VDD VSS RFP RFN LOP LON OUTP OUTN VCMO IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 CLK CEN SWAP COMP
X0 xcore_iop GRFP xcore_sp VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15
X1 xcore_ion GRFN xcore_sn VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15
X2 xcore_sp NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=2
X3 VSS NBIAS xcore_sn VSS sky130_fd_pr__nfet_01v8 w=280 l=2
X4 OUTP GLOP xcore_iop VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15
X5 OUTN GLON xcore_ion VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15
X7 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=18
X8 xbias_vcmlo PD VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=2
X9 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=154 l=4
X10 xdac_tail0 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4
X11 xcomp_d1 OUTP xcomp_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25
C0 xcore_iop VSS 1.2e-15
C1 GRFP xcore_ion 0.3e-15
.ends lemixtrim
