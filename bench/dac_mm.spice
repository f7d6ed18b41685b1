lemixtrim_dac typical with mismatch
.param vdd=1.8 icore=450u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.include dac_body.spice
.end
