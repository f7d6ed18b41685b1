* cells of a small macro for the device walker: two levels in the core, one dummy, a pfet
.subckt lemixtrim_core VDD VSS GRFP GRFN GLOP GLON NBIAS OUTP OUTN VCMO
xgm VSS GRFP GRFN NBIAS IOP ION SP SN gm_cell
xm5 OUTP GLOP IOP VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15
+ nf=4
xm8 OUTN GLON ION VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 $ trailing comment
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15
xrl VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=18
.ends lemixtrim_core

.subckt gm_cell VSS GRFP GRFN NBIAS IOP ION SP SN
xm1 IOP GRFP SP VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=20
xm2 ION GRFN SN VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=20
xm3 SP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40
xm4 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40
.ends gm_cell

.subckt lemixtrim_bias VDD VSS IREF RFP RFN LOP LON GRFP GRFN GLOP GLON NBIAS NDAC PD
xmp1 VCMLO PD VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32
xmdac NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=154 l=4 nf=22
.ends lemixtrim_bias

.subckt lemixtrim_dac VDD VSS NDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN
xtail0 tail0 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1
.ends lemixtrim_dac

.subckt lemixtrim_comp VDD VSS PD INP INN CLK CEN SWAP COMP
xm1 d1 INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2
.ends lemixtrim_comp
