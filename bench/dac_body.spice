.include ../netlist/lemixtrim_dac.spice

vsupply vdd 0 {vdd}

* bias block copy, 22 unit fingers at 10 uA
iref vdd ndac 10u
xdiode ndac ndac 0 0 sky130_fd_pr__nfet_01v8 w=154 l=4 nf=22 ad=22.33 as=24.36 pd=160.38 ps=174.96

* mixer loads and core current
xrloadp1 vdd outp 0 sky130_fd_pr__res_high_po w=3 l=19
xrloadp2 vdd outp 0 sky130_fd_pr__res_high_po w=3 l=19
xrloadn1 vdd outn 0 sky130_fd_pr__res_high_po w=3 l=19
xrloadn2 vdd outn 0 sky130_fd_pr__res_high_po w=3 l=19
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

* name suffix per deck
set suffix = ""
if corner eq 1
  set suffix = _ss
end
if corner eq 2
  set suffix = _ff
end

* sample 0 is the nominal deck; mismatch decks redraw from seed 1 up
let sample = 0
if samples gt 0
  let sample = 1
end
let carry_worst = 0
let dnl_worst = 0
let carry_sum = 0
let carry_sumsq = 0
let mismatch_monotonic = 1

while sample le samples
  if samples gt 0
    setseed $&sample
    mc_source
    set suffix = _mm$&sample
  end

  dc vcode 0 63 1
  let vdiff = v(outp) - v(outn)
  let itotal = i(vmeterp) + i(vmetern)
  let steps = vdiff[0,62] - vdiff[1,63]
  let range_mv = 1000 * (vdiff[0] - vdiff[63])
  let lsb_mv = range_mv / 63
  let dnl = 1000 * steps / lsb_mv - 1
  let dnl_max = vecmax(abs(dnl))
  let dnl_carry = dnl[31]
  let monotonic = vecmin(steps) gt 0
  let total_ua = 1e6 * mean(itotal)
  let total_spread_na = 1e9 * (vecmax(itotal) - vecmin(itotal))

  echo dac_dnl_carry_lsb$suffix = $&dnl_carry
  echo dac_dnl_max_lsb$suffix = $&dnl_max
  echo dac_monotonic$suffix = $&monotonic

  if samples gt 0
    if abs(dnl_carry) gt carry_worst
      let carry_worst = abs(dnl_carry)
    end
    if dnl_max gt dnl_worst
      let dnl_worst = dnl_max
    end
    let carry_sum = carry_sum + dnl_carry
    let carry_sumsq = carry_sumsq + dnl_carry * dnl_carry
    let mismatch_monotonic = mismatch_monotonic * monotonic
  else
    echo dac_lsb_mv$suffix = $&lsb_mv
    echo dac_range_mv$suffix = $&range_mv
    echo dac_total_ua$suffix = $&total_ua
    echo dac_total_spread_na$suffix = $&total_spread_na

    * headroom with every bit on the lower output
    alter vcode dc = 63
    op
    let outp_v = v(outp)
    let margin0 = @m.xdac.xtail0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
    let margin1 = @m.xdac.xtail1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
    let margin2 = @m.xdac.xtail2.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
    let margin3 = @m.xdac.xtail3.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail3.msky130_fd_pr__nfet_01v8[vdsat]
    let margin4 = @m.xdac.xtail4.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail4.msky130_fd_pr__nfet_01v8[vdsat]
    let margin5 = @m.xdac.xtail5.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail5.msky130_fd_pr__nfet_01v8[vdsat]
    compose margins values $&margin0 $&margin1 $&margin2 $&margin3 $&margin4 $&margin5
    let tail_margin_mv = 1000 * vecmin(margins)
    let switch_margin_mv = 1000 * (@m.xdac.xsteerp5.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xsteerp5.msky130_fd_pr__nfet_01v8[vdsat])
    echo dac_outp_v$suffix = $&outp_v
    echo dac_tail_margin_min_mv$suffix = $&tail_margin_mv
    echo dac_switch5_margin_mv$suffix = $&switch_margin_mv
  end
  let sample = sample + 1
end

if samples gt 0
  let carry_mean = carry_sum / samples
  let carry_sigma = sqrt((carry_sumsq - samples * carry_mean * carry_mean) / (samples - 1))
  echo dac_mm_samples = $&samples
  echo dac_mm_dnl_carry_mean_lsb = $&carry_mean
  echo dac_mm_dnl_carry_sigma_lsb = $&carry_sigma
  echo dac_mm_dnl_carry_worst_lsb = $&carry_worst
  echo dac_mm_dnl_max_worst_lsb = $&dnl_worst
  echo dac_mm_monotonic = $&mismatch_monotonic
end
.endc
