.subckt lemixtrim_dac VDD VSS NDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN

* sinks, one 7 um by 4 um finger per 0.45 uA unit, sized for about 0.12 lsb rms at the
* midscale carry
* keep every finger at 7 um: without ngbehavior=hsa ngspice bins a fingered device on its
* total width, and only fingers in the widest bin model the same way in both modes
* every unit has its own drain column and shares its source with one neighbour

* 32 units
xtail5 tail5 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=224 l=4 nf=32 ad=69.44 as=36.96 pd=467.84 ps=234.56
* 16 units
xtail4 tail4 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=4 nf=16 ad=34.72 as=18.48 pd=233.92 ps=117.28
* 8 units
xtail3 tail3 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=17.36 as=9.24 pd=116.96 ps=58.64
* 4 units
xtail2 tail2 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=8.68 as=4.62 pd=58.48 ps=29.32
* 2 units
xtail1 tail1 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=4.34 as=2.31 pd=29.24 ps=14.66
* 1 unit
xtail0 tail0 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33

* spare unit at the centre, off, drain on VSS
xspare VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33

* dummy ring round the 64 slots, 44 units
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy32 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy34 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy35 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy36 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy37 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy39 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy41 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy43 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33
xdummy44 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=1 ad=2.17 as=1.155 pd=14.62 ps=7.33

* steering pairs, each on one diffusion with the tail column between the switches
* the three upper bits widen with their current so every tail sits at about the same
* voltage; equal switches leave bit 5 some 0.26 lsb short at the midscale carry

* 14.5 uA, 8x minimum
xsteerp5 OUTP TRIM5 tail5 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=1.0416 as=0.5544 pd=7.34 ps=3.69
xsteern5 OUTN trim5_b tail5 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=1.0416 as=0.5544 pd=7.34 ps=3.69
* 7.3 uA, 4x minimum
xsteerp4 OUTP TRIM4 tail4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.5208 as=0.2772 pd=3.98 ps=2.01
xsteern4 OUTN trim4_b tail4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.5208 as=0.2772 pd=3.98 ps=2.01
* 3.6 uA, 2x minimum
xsteerp3 OUTP TRIM3 tail3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2604 as=0.1386 pd=2.3 ps=1.17
xsteern3 OUTN trim3_b tail3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2604 as=0.1386 pd=2.3 ps=1.17
* 1.8 uA and below, minimum for the least output capacitance
xsteerp2 OUTP TRIM2 tail2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.0693 pd=1.46 ps=0.75
xsteern2 OUTN trim2_b tail2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.0693 pd=1.46 ps=0.75
xsteerp1 OUTP TRIM1 tail1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.0693 pd=1.46 ps=0.75
xsteern1 OUTN trim1_b tail1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.0693 pd=1.46 ps=0.75
xsteerp0 OUTP TRIM0 tail0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.0693 pd=1.46 ps=0.75
xsteern0 OUTN trim0_b tail0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.0693 pd=1.46 ps=0.75

* local inverters, minimum size, static pins only
xinvp5 trim5_b TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvn5 trim5_b TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvp4 trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvn4 trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvp3 trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvn3 trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvp2 trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvn2 trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvp1 trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvn1 trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvp0 trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xinvn0 trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46

.ends lemixtrim_dac
