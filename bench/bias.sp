lemixtrim bias block alone
.include ../netlist/lemixtrim_bias.spice

xdut vdd 0 iref rfp rfn lop lon grfp grfn glop glon nbias ndac pd lemixtrim_bias
vsupply vdd 0 {vdd}
iref vdd iref 10u

* pins through the 50 ohm sources, at rest
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* gate loads of the next stages, channels on vss: the core's gm pair, the quad's two switches
* on each lo gate, its two tails, and the dac's 63 units
xgmp 0 grfp 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=20 ad=10.56 as=16.13 pd=70.6 ps=112.5
xgmn 0 grfn 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=20 ad=10.56 as=16.13 pd=70.6 ps=112.5
xswp1 0 glop 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xswp2 0 glop 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xswn1 0 glon 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xswn2 0 glon 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xtailp 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=46.2 as=48.5 pd=293.2 ps=307.8
xtailn 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=46.2 as=48.5 pd=293.2 ps=307.8
xunits 0 ndac 0 0 sky130_fd_pr__nfet_01v8 w=441 l=4 nf=63 ad=73.92 as=76.23 pd=469.12 ps=483.78

* r_lo's twin on a known current: the replica current is the drop across r_lo over its resistance
xrtwin twin 0 0 sky130_fd_pr__res_high_po w=0.69 l=24
itwin 0 twin 20u

.control
set num_threads=1
op
let r_lo = v(twin) / 20u
let replica_ua = (v(xdut.vcmlo) - v(xdut.vcmrf)) / r_lo * 1e6
let vcmrf_v = v(xdut.vcmrf)
let vcmlo_v = v(xdut.vcmlo)
let ndac_v = v(ndac)
let nbias_v = v(nbias)
print replica_ua vcmrf_v vcmlo_v ndac_v nbias_v
.endc
.end
