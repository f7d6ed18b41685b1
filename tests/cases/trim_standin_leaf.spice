* stand-in leaf cells for the trim tests: ideal elements, not the macro

* trim dac, 0.5 uA units into 1 kohm loads, so 0.5 mV a unit on each side
* standin_dac_sign=-1 crosses it
.subckt standin_dac vdd vss outp outn trim5 trim4 trim3 trim2 trim1 trim0
b5p outp vss i = {32*0.5u} * (0.5 + standin_dac_sign*(v(trim5,vss)/v(vdd,vss) - 0.5))
b5n outn vss i = {32*0.5u} * (0.5 - standin_dac_sign*(v(trim5,vss)/v(vdd,vss) - 0.5))
b4p outp vss i = {16*0.5u} * (0.5 + standin_dac_sign*(v(trim4,vss)/v(vdd,vss) - 0.5))
b4n outn vss i = {16*0.5u} * (0.5 - standin_dac_sign*(v(trim4,vss)/v(vdd,vss) - 0.5))
b3p outp vss i = {8*0.5u} * (0.5 + standin_dac_sign*(v(trim3,vss)/v(vdd,vss) - 0.5))
b3n outn vss i = {8*0.5u} * (0.5 - standin_dac_sign*(v(trim3,vss)/v(vdd,vss) - 0.5))
b2p outp vss i = {4*0.5u} * (0.5 + standin_dac_sign*(v(trim2,vss)/v(vdd,vss) - 0.5))
b2n outn vss i = {4*0.5u} * (0.5 - standin_dac_sign*(v(trim2,vss)/v(vdd,vss) - 0.5))
b1p outp vss i = {2*0.5u} * (0.5 + standin_dac_sign*(v(trim1,vss)/v(vdd,vss) - 0.5))
b1n outn vss i = {2*0.5u} * (0.5 - standin_dac_sign*(v(trim1,vss)/v(vdd,vss) - 0.5))
b0p outp vss i = {1*0.5u} * (0.5 + standin_dac_sign*(v(trim0,vss)/v(vdd,vss) - 0.5))
b0n outn vss i = {1*0.5u} * (0.5 - standin_dac_sign*(v(trim0,vss)/v(vdd,vss) - 0.5))
.ends

* native offset of standin_offset_mv at 27 C and 1.8 V, scaled by the supply and
* by standin_tc per kelvin
.subckt standin_offset vdd vss outn
ioffset vss nx dc {standin_offset_mv*1u}
rx nx vss 1k tc1={standin_tc}
boffset outn vss i = v(nx,vss) * 1m * v(vdd,vss) / 1.8
.ends
