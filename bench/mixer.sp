lemixtrim mixer
.include ../netlist/lemixtrim.spice
.param rf_amp=5m lo_amp=0.3 flo=2.4g
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rfp) v(rfn) v(vdd) i(vsupply)

* 50 ns settle, 100 ns window: a whole number of periods of every tone
tran 5p 150n 0 5p

* supply power and untrimmed offset at midscale
let power_w = -i(vsupply) * v(vdd)
meas tran power_avg avg power_w from=50n to=150n
let power_mw = power_avg * 1000
print power_mw
let offset_v = v(outp) - v(outn)
meas tran offset_avg avg offset_v from=50n to=150n
let offset_mv = offset_avg * 1000
print offset_mv

wrdata mixer.txt v(outp) v(outn) v(rfp) v(rfn)
.endc
.end
