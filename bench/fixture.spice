* lemixtrim bench fixture
* the deck sets vdd, rf_amp, lo_amp, flo and bit5..bit0 before including this file

xdut vdd 0 rfp rfn lop lon outp outn vcmo iref trim5 trim4 trim3 trim2 trim1 trim0 lemixtrim

vsupply vdd 0 {vdd}
iref vdd iref 10u

* lo, 50 ohm per side, antiphase
vlop lop_s 0 dc 0 sin(0 {lo_amp} {flo})
vlon lon_s 0 dc 0 sin(0 {-lo_amp} {flo})
rlop lop_s lop 50
rlon lon_s lon 50

* rf tones at lo + 10, 30, 70, 150, 310, 630 MHz, 50 ohm per side
vrfp1 rfp_1 0 dc 0 sin(0 {rf_amp/2} {flo+10meg})
vrfp2 rfp_2 rfp_1 dc 0 sin(0 {rf_amp/2} {flo+30meg})
vrfp3 rfp_3 rfp_2 dc 0 sin(0 {rf_amp/2} {flo+70meg})
vrfp4 rfp_4 rfp_3 dc 0 sin(0 {rf_amp/2} {flo+150meg})
vrfp5 rfp_5 rfp_4 dc 0 sin(0 {rf_amp/2} {flo+310meg})
vrfp6 rfp_6 rfp_5 dc 0 sin(0 {rf_amp/2} {flo+630meg})
rrfp rfp_6 rfp 50
vrfn1 rfn_1 0 dc 0 sin(0 {-rf_amp/2} {flo+10meg})
vrfn2 rfn_2 rfn_1 dc 0 sin(0 {-rf_amp/2} {flo+30meg})
vrfn3 rfn_3 rfn_2 dc 0 sin(0 {-rf_amp/2} {flo+70meg})
vrfn4 rfn_4 rfn_3 dc 0 sin(0 {-rf_amp/2} {flo+150meg})
vrfn5 rfn_5 rfn_4 dc 0 sin(0 {-rf_amp/2} {flo+310meg})
vrfn6 rfn_6 rfn_5 dc 0 sin(0 {-rf_amp/2} {flo+630meg})
rrfn rfn_6 rfn 50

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
