lemixtrim_dac fast corner
.param vdd=1.98 icore=450u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.include dac_body.spice
.end
