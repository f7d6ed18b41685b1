lemixtrim_dac code sweep, fast hot high supply
.param vdd=1.98 icore=450u
.csparam corner=2 samples=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.include dac_body.spice
.end
