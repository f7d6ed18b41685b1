lemixtrim comparator alone, a decision each way at 0.5 mV past its trip point
.include ../netlist/lemixtrim_comp.spice

xdut vdd 0 pd inp inn clk cen swap comp lemixtrim_comp
vsupply vdd 0 {vdd}

* pd from four of the bias mirror's diode fingers at its 0.625 ua each
xpd1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=2.48 pd=16.62 ps=16.62
xpd2 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=2.48 pd=16.62 ps=16.62
xpd3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=2.48 pd=16.62 ps=16.62
xpd4 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.48 as=2.48 pd=16.62 ps=16.62
ipd pd 0 2.5u

* mixer outputs at their common mode behind the load's 1.1 kohm and the baseband stage's
* 0.5 pf. vtripp and vtripn hold the difference at the trip point, and the emfs step it 0.5 mv
* below for the first strobe, above for the second and below again for the third
.param over=0.5m
vemfp emfp 0 pwl(0 {vcm - over / 2} 60n {vcm - over / 2} 60.1n {vcm + over / 2}
+ 120n {vcm + over / 2} 120.1n {vcm - over / 2})
vemfn emfn 0 pwl(0 {vcm + over / 2} 60n {vcm + over / 2} 60.1n {vcm - over / 2}
+ 120n {vcm - over / 2} 120.1n {vcm + over / 2})
vtripp outp emfp dc 0
vtripn emfn outn dc 0
xrsp1 outp inp 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrsp2 outp inp 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrsn1 outn inn 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrsn2 outn inn 0 sky130_fd_pr__res_high_po w=2.85 l=18
cloadp inp 0 0.5p
cloadn inn 0 0.5p

* strobes 10 ns high every 60 ns from 50 ns, 100 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 50n 100p 100p 9.9n 60n)
rclk clk_s clk 50
vcen cen_s 0 {vdd}
rcen cen_s cen 1k
vswap swap_s 0 0
rswap swap_s swap 1k

* comp into the kit inv_1's input transistors and its wire
xreadn 0 comp read 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.82 ps=1.82
xreadp vdd comp read vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
cwire comp 0 10f

.control
set num_threads=1
save v(comp) v(clk) v(vdd)

* trip point by bisection over +-5 mv, from the first strobe's decision alone. the vectors
* are made before the first analysis, so that every run's plot sees them; over must equal
* the parameter of the same name
let over = 0.5m
let low = -5m
let high = 5m
let middle = 0
let plus = 0
let trip = 0
let step = 0
while step lt 11
  let middle = (low + high) / 2
  let plus = (middle + over) / 2
  alter vtripp dc = $&plus
  alter vtripn dc = $&plus
  tran 20p 60n 0 50p
  meas tran decided find v(comp) at=59.5n
  if decided gt v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high) / 2
let plus = trip / 2
alter vtripp dc = $&plus
alter vtripn dc = $&plus

* one strobe each side of the trip point, and back
tran 20p 180n 0 50p
let rail = v(vdd)[0]
let half = rail / 2
meas tran low_first find v(comp) at=109n
meas tran high_second find v(comp) at=169n
meas tran low_third find v(comp) at=179.5n
meas tran rise_delay trig v(clk) val=$&half td=100n rise=1 targ v(comp) val=$&half td=100n rise=1
meas tran fall_delay trig v(clk) val=$&half td=160n rise=1 targ v(comp) val=$&half td=160n fall=1

* a wrong or unfinished decision reads as 99 ns
let right = (low_first lt 0.1 * rail) and (high_second gt 0.9 * rail) and (low_third lt 0.1 * rail)
let slowest = rise_delay
if fall_delay gt rise_delay
  let slowest = fall_delay
end
let delay_ns = 99
if right
  let delay_ns = slowest * 1e9
end
let trip_mv = trip * 1e3
print trip_mv delay_ns
.endc
.end
