* lemixtrim bench fixture
* the deck sets vdd, rf_amp, lo_amp, flo and bit5..bit0 before including this file

xdut vdd 0 rfp rfn lop lon outp outn vcmo iref trim5 trim4 trim3 trim2 trim1 trim0
+ clk cen swap comp lemixtrim

vsupply vdd 0 {vdd}
iref vdd iref 10u

* lo, 50 ohm per side, antiphase
vlop lop_s 0 dc 0 sin(0 {lo_amp} {flo})
vlon lon_s 0 dc 0 sin(0 {-lo_amp} {flo})
rlop lop_s lop 50
rlon lon_s lon 50

* rf tones, 50 ohm per side
.include tones.spice
xtonesp rfp_s 0 rf_tones sign=1
xtonesn rfn_s 0 rf_tones sign=-1
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* trim pins, static levels through 1 kohm
vtrim5 trim5_s 0 {bit5*vdd}
vtrim4 trim4_s 0 {bit4*vdd}
vtrim3 trim3_s 0 {bit3*vdd}
vtrim2 trim2_s 0 {bit2*vdd}
vtrim1 trim1_s 0 {bit1*vdd}
vtrim0 trim0_s 0 {bit0*vdd}
rtrim5 trim5_s trim5 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* baseband stage input
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* on-chip trim at rest: comparator off, strobe and exchange low, comp into a gate's load
vclk clk_s 0 0
vcen cen_s 0 0
vswap swap_s 0 0
rclk clk_s clk 1k
rcen cen_s cen 1k
rswap swap_s swap 1k
ccomp comp 0 5f
