.subckt lemixtrim VDD VSS RFP RFN LOP LON OUTP OUTN VCMO IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS GRFP GRFN GLOP GLON NBIAS OUTP OUTN VCMO lemixtrim_core
xbias VDD VSS IREF RFP RFN LOP LON GRFP GRFN GLOP GLON NBIAS NDAC lemixtrim_bias
xdac VDD VSS NDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN lemixtrim_dac

* estimated wire loads between the blocks
cwgrfp GRFP VSS 15f
cwgrfn GRFN VSS 15f
cwglop GLOP VSS 15f
cwglon GLON VSS 15f
cwnbias NBIAS VSS 20f
cwndac NDAC VSS 10f
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f
.ends lemixtrim
