* lemixtrim on-chip trim fixture
* the deck sets vdd, lo_amp, flo and the controller's model ctl before including this file

xdut vdd 0 rfp rfn lop lon outp outn vcmo iref trim5 trim4 trim3 trim2 trim1 trim0
+ clk cen swap comp lemixtrim

vsupply vdd 0 {vdd}
iref vdd iref 10u

* lo running, 50 ohm per side
vlop lop_s 0 dc 0 sin(0 {lo_amp} {flo})
vlon lon_s 0 dc 0 sin(0 {-lo_amp} {flo})
rlop lop_s lop 50
rlon lon_s lon 50

* rf quiet, the source's 50 ohm per side
rrfp rfp 0 50
rrfn rfn 0 50

* baseband stage input
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* 50 mhz clock through 50 ohm, rising edges from 5 ns
vclock clock_s 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n)
rclock clock_s clock 50
xclockbuf clock 0 0 vdd vdd clock_b sky130_fd_sc_hd__clkbuf_1
cwclock clock_b 0 5f

* reset released before the first edge, a start pulse that only the first edge sees, auto on
vrstn rstn_s 0 pwl(0 0 1n 0 1.1n {vdd})
vstart start_s 0 pwl(0 {vdd} 14.9n {vdd} 15n 0)
vauto auto_s 0 {vdd}
rrstn rstn_s rstn 1k
rstart start_s start 1k
rauto auto_s auto 1k
xrstnbuf rstn 0 0 vdd vdd rstn_b sky130_fd_sc_hd__buf_1
xstartbuf start 0 0 vdd vdd start_b sky130_fd_sc_hd__buf_1
xautobuf auto 0 0 vdd vdd auto_b sky130_fd_sc_hd__buf_1

* comp into a kit gate beside the controller
cwcomp comp 0 10f
xcompbuf comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__buf_1

* the controller, thresholds at half the supply so no input is ever unknown. the buffers give
* the real delays; a 10 ps bridge delay against the 10 ps step stopped a run with "timestep too
* small" where two code bits switched on one edge, so the bridges read in 1 ps
.model todigital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
ain [clock_b rstn_b start_b auto_b comp_b] [dclock drstn dstart dauto dcomp] todigital
actl [dclock drstn dstart dauto dcomp]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap dcen dstrobe ddone] ctl
aout [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dswap dcen dstrobe ddone]
+ [code5 code4 code3 code2 code1 code0 swap_c cen_c strobe_c done] toanalog

* the controller's output buffers, each with its wire to the macro's pin
xbuf5 code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufswap swap_c 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
xbufcen cen_c 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2
xbufclk strobe_c 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
cw5 trim5 0 20f
cw4 trim4 0 20f
cw3 trim3 0 20f
cw2 trim2 0 20f
cw1 trim1 0 20f
cw0 trim0 0 20f
cwswap swap 0 20f
cwcen cen 0 20f
cwclk clk 0 20f
