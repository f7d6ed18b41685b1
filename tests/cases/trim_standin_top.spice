* stand-in for netlist/lemixtrim.spice: same pins, ideal loads and switching
* the header sets standin_offset_mv, standin_dac_sign and standin_tc

.subckt lemixtrim vdd vss rfp rfn lop lon outp outn vcmo iref trim5 trim4 trim3 trim2 trim1 trim0 clk cen swap comp
rloadp vdd outp 1k
rloadn vdd outn 1k
ibiasp outp vss 400u
ibiasn outn vss 400u

* lo feedthrough, differential, so only a whole-period average cancels it
blop outp vss i = 100u * v(lop,lon)
blon outn vss i = -100u * v(lop,lon)

rrf rfp rfn 1k
rcm vcmo vss 1meg
riref iref vss 10k
rcomp comp vss 1meg

xdac vdd vss outp outn trim5 trim4 trim3 trim2 trim1 trim0 standin_dac
xoffset vdd vss outn standin_offset
.ends
