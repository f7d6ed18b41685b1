lemixtrim_dac code sweep
.param vdd=1.8 icore=450u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include dac_body.spice

.control
set num_threads=1
let pass = 0
let carry_worst = 0
let mm_monotonic = 1

foreach run tt ss ff 1 2 3 4 5 6 7 8
  set suffix = ""
  if pass = 1
    source bench/dac_ss.spice
    set suffix = _ss
  end
  if pass = 2
    source bench/dac_ff.spice
    set suffix = _ff
  end
  if pass gt 2
    setseed $run
    source bench/dac_mm.spice
    set suffix = _mm$run
  end
  let pass = pass + 1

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

  * bit 5 into the lower output
  alter vcode dc = 63
  op
  let out_low = v(outp)
  let tail5_margin_mv = 1000 * (@m.xdac.xtail5.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xtail5.msky130_fd_pr__nfet_01v8[vdsat])
  let switch5_margin_mv = 1000 * (@m.xdac.xsteerp5.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xsteerp5.msky130_fd_pr__nfet_01v8[vdsat])

  echo dac_lsb_mv$suffix = $&lsb_mv
  echo dac_dnl_max_lsb$suffix = $&dnl_max
  echo dac_dnl_carry_lsb$suffix = $&dnl_carry
  echo dac_range_mv$suffix = $&range_mv
  echo dac_total_ua$suffix = $&total_ua
  echo dac_total_spread_na$suffix = $&total_spread_na
  echo dac_monotonic$suffix = $&monotonic
  echo dac_outp_low_v$suffix = $&out_low
  echo dac_tail5_margin_mv$suffix = $&tail5_margin_mv
  echo dac_switch5_margin_mv$suffix = $&switch5_margin_mv

  if pass gt 3
    if abs(dnl_carry) gt carry_worst
      let carry_worst = abs(dnl_carry)
    end
    let mm_monotonic = mm_monotonic * monotonic
  end
end

echo dac_mm_dnl_carry_worst_lsb = $&carry_worst
echo dac_mm_monotonic = $&mm_monotonic
.endc

.end
