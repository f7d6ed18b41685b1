.subckt lemixtrim_dac VDD VSS NDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN

* sinks, one 7 um by 4 um finger per 0.45 uA unit, sized for about 0.12 lsb rms at the
* midscale carry
* keep every finger at 7 um: without ngbehavior=hsa ngspice bins a fingered device on its
* total width, and only fingers in the widest bin model the same way in both modes

* 32 units
xtail5 tail5 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=224 l=4 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86
* 16 units
xtail4 tail4 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=4 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22
* 8 units
xtail3 tail3 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* 4 units
xtail2 tail2 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* 2 units
xtail1 tail1 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 1 unit
xtail0 tail0 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* steering pairs
* the three upper bits widen with their current so every tail sits at about the same
* voltage; equal switches leave bit 5 some 0.26 lsb short at the midscale carry

* 14.5 uA, 8x minimum
xsteerp5 OUTP TRIM5 tail5 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsteern5 OUTN trim5_b tail5 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* 7.3 uA, 4x minimum
xsteerp4 OUTP TRIM4 tail4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsteern4 OUTN trim4_b tail4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 3.6 uA, 2x minimum
xsteerp3 OUTP TRIM3 tail3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteern3 OUTN trim3_b tail3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.8 uA and below, minimum for the least output capacitance
xsteerp2 OUTP TRIM2 tail2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteern2 OUTN trim2_b tail2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteerp1 OUTP TRIM1 tail1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteern1 OUTN trim1_b tail1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteerp0 OUTP TRIM0 tail0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteern0 OUTN trim0_b tail0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local inverters, minimum size, static pins only
xinvp5 trim5_b TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn5 trim5_b TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn4 trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3 trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2 trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1 trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn0 trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lemixtrim_dac
