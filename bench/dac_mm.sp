lemixtrim_dac code sweep, typical with mismatch
.param vdd=1.8 icore=450u
.csparam corner=3 samples=40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.include dac_body.spice
.end
