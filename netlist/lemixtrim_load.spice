.subckt lemixtrim_load VDD VSS OUTP OUTN VCMO

* loads, two parallel 3 um segments of about 2.2 kohm per side
xrlp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=3 l=19
xrlp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=3 l=19
xrln1 VDD OUTN VSS sky130_fd_pr__res_high_po w=3 l=19
xrln2 VDD OUTN VSS sky130_fd_pr__res_high_po w=3 l=19

* common-mode sense, about 60 kohm each
xrcmp OUTP VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=64
xrcmn OUTN VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=64

.ends lemixtrim_load
