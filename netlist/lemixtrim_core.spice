.include lemixtrim_gm.spice
.include lemixtrim_quad.spice
.include lemixtrim_load.spice

.subckt lemixtrim_core VDD VSS GRFP GRFN GLOP GLON NBIAS OUTP OUTN VCMO
xgm VSS GRFP GRFN NBIAS IOP ION lemixtrim_gm
xquad VSS GLOP GLON IOP ION OUTP OUTN lemixtrim_quad
xload VDD VSS OUTP OUTN VCMO lemixtrim_load

* estimated wire loads until the core is drawn
cwiop IOP VSS 12f
cwion ION VSS 12f
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f
cwglop GLOP VSS 10f
cwglon GLON VSS 10f
cwgrfp GRFP VSS 10f
cwgrfn GRFN VSS 10f
.ends lemixtrim_core
