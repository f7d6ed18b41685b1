lemixtrim_dac code sweep on the mixer's loads
.param icore=450u
vsupply vdd 0 {vdd}

* bias block copy, 22 unit fingers at 10 uA
iref vdd ndac 10u
xdiode ndac ndac 0 0 sky130_fd_pr__nfet_01v8 w=154 l=4 nf=22 ad=22.33 as=24.36 pd=160.38 ps=174.96

* bit 5 replica for the switch's vdsat: its 32 units and its switch, on, with the drain held
* where OUTP sits
vreplica replica_drain 0 {vdd}
xsink5 tail5_replica ndac 0 0 sky130_fd_pr__nfet_01v8 w=224 l=4 nf=32 ad=69.44 as=36.96 pd=467.84 ps=234.56
xswitch5 replica_drain vdd tail5_replica 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=1.0416 as=0.5544 pd=7.34 ps=3.69

* mixer loads and core current
xrloadp1 vdd outp 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrloadp2 vdd outp 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrloadn1 vdd outn 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrloadn2 vdd outn 0 sky130_fd_pr__res_high_po w=2.85 l=18
icorep outp 0 {icore}
icoren outn 0 {icore}

* dac with its output currents metered
vmeterp outp outp_dac 0
vmetern outn outn_dac 0
xdac vdd 0 ndac trim5 trim4 trim3 trim2 trim1 trim0 outp_dac outn_dac lemixtrim_dac

* trim pins through 1 kohm, bits decoded from the code ramp
vcode code 0 0
btrim5 trim5_s 0 v = vdd * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
btrim4 trim4_s 0 v = vdd * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
btrim3 trim3_s 0 v = vdd * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim2 trim2_s 0 v = vdd * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim1 trim1_s 0 v = vdd * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim0 trim0_s 0 v = vdd * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
rtrim5 trim5_s trim5 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

.control
set num_threads=1

dc vcode 0 63 1
let vdiff = v(outp) - v(outn)
let itotal = i(vmeterp) + i(vmetern)
let steps = vdiff[0,62] - vdiff[1,63]
let range_mv = 1000 * (vdiff[0] - vdiff[63])
let lsb_mv = range_mv / 63
let dnl = 1000 * steps / lsb_mv - 1
let dac_dnl_max_lsb = vecmax(abs(dnl))
let dac_dnl_carry_lsb = dnl[31]
let dac_monotonic = vecmin(steps) gt 0
let dac_total_ua = 1e6 * mean(itotal)
let dac_total_spread_na = 1e9 * (vecmax(itotal) - vecmin(itotal))
let dac_lsb_mv = lsb_mv
let dac_range_mv = range_mv
print dac_lsb_mv dac_range_mv dac_dnl_carry_lsb dac_dnl_max_lsb dac_monotonic
print dac_total_ua dac_total_spread_na

* headroom with every bit on the lower output, from node voltages so that it reads the
* extraction as well; a sink's vdsat is the diode's, at the same gate voltage and unit size,
* and switch 5's is that of its replica, once the replica's drain is set to OUTP's voltage
alter vcode dc = 63
op
let outp_v = v(outp)
alter vreplica dc = $&outp_v
op
let dac_outp_v = v(outp)
let vdsat_unit = @m.xdiode.msky130_fd_pr__nfet_01v8[vdsat]
let margin0 = v(xdac.tail0) - vdsat_unit
let margin1 = v(xdac.tail1) - vdsat_unit
let margin2 = v(xdac.tail2) - vdsat_unit
let margin3 = v(xdac.tail3) - vdsat_unit
let margin4 = v(xdac.tail4) - vdsat_unit
let margin5 = v(xdac.tail5) - vdsat_unit
compose margins values $&margin0 $&margin1 $&margin2 $&margin3 $&margin4 $&margin5
let dac_tail_margin_min_mv = 1000 * vecmin(margins)
let dac_switch5_margin_mv = 1000 * (v(outp) - v(xdac.tail5) - @m.xswitch5.msky130_fd_pr__nfet_01v8[vdsat])
print dac_outp_v dac_tail_margin_min_mv dac_switch5_margin_mv
.endc
.end
