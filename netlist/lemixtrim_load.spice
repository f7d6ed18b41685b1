.subckt lemixtrim_load VDD VSS OUTP OUTN VCMO

* loads, two parallel segments of about 2.2 kohm per side at the kit's 2.85 um width
xrlp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=18
xrlp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=18
xrln1 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=18
xrln2 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=18
xrdummy1 VDD VDD VSS sky130_fd_pr__res_high_po w=2.85 l=18
xrdummy2 VDD VDD VSS sky130_fd_pr__res_high_po w=2.85 l=18
xrdummy3 VDD VDD VSS sky130_fd_pr__res_high_po w=2.85 l=18
xrdummy4 VDD VDD VSS sky130_fd_pr__res_high_po w=2.85 l=18

* common-mode sense, about 65 kohm each in four straight segments
xrcmp1 OUTP cmp1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
xrcmp2 cmp1 cmp2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
xrcmp3 cmp2 cmp3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
xrcmp4 cmp3 VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
xrcmn1 OUTN cmn1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
xrcmn2 cmn1 cmn2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
xrcmn3 cmn2 cmn3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.3
xrcmn4 cmn3 VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=15.3

.ends lemixtrim_load
