lemixtrim_dac code sweep, slow cold low supply
* core current puts the lower output at 1.09 V
.param vdd=1.62 icore=470u
.csparam corner=1 samples=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include dac_body.spice
.end
