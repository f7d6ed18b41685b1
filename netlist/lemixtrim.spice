.subckt lemixtrim VDD VSS RFP RFN LOP LON OUTP OUTN VCMO IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CEN SWAP COMP
xcore VDD VSS GRFP GRFN GLOP GLON NBIAS OUTP OUTN VCMO lemixtrim_core
xbias VDD VSS IREF RFP RFN LOP LON GRFP GRFN GLOP GLON NBIAS NDAC PD lemixtrim_bias
xdac VDD VSS NDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN lemixtrim_dac
xcomp VDD VSS PD OUTP OUTN CLK CEN SWAP COMP lemixtrim_comp

* estimated wire loads between the blocks
cwgrfp GRFP VSS 15f
cwgrfn GRFN VSS 15f
cwglop GLOP VSS 15f
cwglon GLON VSS 15f
cwnbias NBIAS VSS 20f
cwndac NDAC VSS 10f
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f

* the comparator beside the outputs, its bias leg from the far side of the bias block
cwpd PD VSS 30f
cwclk CLK VSS 10f
cwcen CEN VSS 10f
cwswap SWAP VSS 10f
cwcomp COMP VSS 10f
.ends lemixtrim
