lemixtrim_dac slow corner
.param vdd=1.62 icore=450u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include dac_body.spice
.end
