.include lemixtrim_gm.spice
.include lemixtrim_quad.spice
.include lemixtrim_load.spice

.subckt lemixtrim_core VDD VSS GRFP GRFN GLOP GLON NBIAS OUTP OUTN VCMO
xgm VSS GRFP GRFN NBIAS IOP ION SP SN lemixtrim_gm
xquad VSS GLOP GLON IOP ION OUTP OUTN lemixtrim_quad
xload VDD VSS OUTP OUTN VCMO lemixtrim_load

.ends lemixtrim_core
