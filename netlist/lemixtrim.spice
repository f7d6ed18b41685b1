.include lemixtrim_core.spice
.include lemixtrim_bias.spice
.include lemixtrim_dac.spice
.include lemixtrim_comp.spice

.subckt lemixtrim VDD VSS RFP RFN LOP LON OUTP OUTN VCMO IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CEN SWAP COMP
xcore VDD VSS GRFP GRFN GLOP GLON NBIAS OUTP OUTN VCMO lemixtrim_core
xbias VDD VSS IREF RFP RFN LOP LON GRFP GRFN GLOP GLON NBIAS NDAC PD lemixtrim_bias
xdac VDD VSS NDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN lemixtrim_dac
xcomp VDD VSS PD OUTP OUTN CLK CEN SWAP COMP lemixtrim_comp
.ends lemixtrim
