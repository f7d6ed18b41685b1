lemixtrim core alone
.include ../netlist/lemixtrim_core.spice
.include tones.spice
.param rf_amp=5m lo_amp=0.3 flo=2.4g

xdut vdd 0 rfp rfn lop lon nbias outp outn vcmo lemixtrim_core
vsupply vdd 0 {vdd}

* tail reference, one tail finger at 10 uA
vref vref 0 {vdd}
iref vref nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* gates at the common modes that the bias block gives at this corner, through 50 ohm
vcmrf cmrf 0 {vcmrf}
vcmlo cmlo 0 {vcmlo}
xtonesp rfp_s cmrf rf_tones sign=1
xtonesn rfn_s cmrf rf_tones sign=-1
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
vlop lop_s cmlo dc 0 sin(0 {lo_amp} {flo})
vlon lon_s cmlo dc 0 sin(0 {-lo_amp} {flo})
rlop lop_s lop 50
rlon lon_s lon 50

* baseband stage input
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rfp) v(rfn) i(vsupply)

* 50 ns settle, 100 ns window, as in the mixer bench
tran 5p 150n 0 5p
let core_current = -i(vsupply)
meas tran core_current_avg avg core_current from=50n to=150n
let core_current_ma = core_current_avg * 1000
print core_current_ma

wrdata mixer.txt v(outp) v(outn) v(rfp) v(rfn)
.endc
.end
