lemixtrim mixer
.include ../netlist/lemixtrim.spice
.include ../netlist/lemixtrim_core.spice
.include ../netlist/lemixtrim_bias.spice
.include ../netlist/lemixtrim_dac.spice
.param rf_amp=5m lo_amp=0.3 flo=2.4g
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rfp) v(rfn) v(vdd) i(vsupply)
+ @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xgm.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xm7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xm8.msky130_fd_pr__nfet_01v8[vdsat]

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

* saturation margins over the lo cycle
let tail_a = @m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_b = @m.xdut.xcore.xgm.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgm.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let gm_a = @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm_b = @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let quad_a = @m.xdut.xcore.xquad.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let quad_b = @m.xdut.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let quad_c = @m.xdut.xcore.xquad.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let quad_d = @m.xdut.xcore.xquad.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm8.msky130_fd_pr__nfet_01v8[vdsat]
meas tran tail_a_min min tail_a from=50n to=150n
meas tran tail_b_min min tail_b from=50n to=150n
meas tran gm_a_min min gm_a from=50n to=150n
meas tran gm_b_min min gm_b from=50n to=150n
meas tran quad_a_min min quad_a from=50n to=150n
meas tran quad_b_min min quad_b from=50n to=150n
meas tran quad_c_min min quad_c from=50n to=150n
meas tran quad_d_min min quad_d from=50n to=150n
let margin_tail_v = min(tail_a_min, tail_b_min)
let margin_gm_v = min(gm_a_min, gm_b_min)
let margin_quad_v = min(min(quad_a_min, quad_b_min), min(quad_c_min, quad_d_min))
let margin_min_v = min(min(margin_tail_v, margin_gm_v), margin_quad_v)
print margin_tail_v margin_gm_v margin_quad_v margin_min_v

wrdata mixer.txt v(outp) v(outn) v(rfp) v(rfn)
.endc
.end
