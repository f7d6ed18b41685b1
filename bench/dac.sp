lemixtrim_dac code sweep, typical
.param vdd=1.8 icore=450u
.csparam corner=0 samples=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include dac_body.spice
.end
