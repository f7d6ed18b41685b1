* lemixtrim comparator bench fixture
* the header sets vdd, and the deck sets vcm and vdiff and includes the kit's sky130hd cells,
* before this file

xdut vcomp 0 pd inp inn clk cen swap comp lemixtrim_comp

* supplies, the comparator's own apart
vcomp vcomp 0 {vdd}
vbias vbias 0 {vdd}
vlogic vlogic 0 {vdd}

* bias block with the macro's loads on its outputs, the coupling pins at 0 v through 50 ohm
xbias vbias 0 iref rfp rfn lop lon grfp grfn glop glon nbias ndac pd lemixtrim_bias
iref vbias iref 10u
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50
cgrfp grfp 0 0.1p
cgrfn grfn 0 0.1p
cglop glop 0 0.1p
cglon glon 0 0.1p
cnbias nbias 0 9p
cndac ndac 0 12p

* mixer outputs, each an emf behind its 1.1 kohm load and the baseband stage's 0.5 pf;
* vacp and vacn carry the ac drive and any steps, vprobep and vproben the pins' current
vemfp emfp 0 {vcm + vdiff/2}
vemfn emfn 0 {vcm - vdiff/2}
vacp emfp_ac emfp dc 0 ac 0 pwl(0 0 1 0)
vacn emfn_ac emfn dc 0 ac 0 pwl(0 0 1 0)
xrsp1 emfp_ac outp 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrsp2 emfp_ac outp 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrsn1 emfn_ac outn 0 sky130_fd_pr__res_high_po w=2.85 l=18
xrsn2 emfn_ac outn 0 sky130_fd_pr__res_high_po w=2.85 l=18
cloadp outp 0 0.5p
cloadn outn 0 0.5p
vprobep outp inp dc 0
vproben outn inn dc 0

* controls with 100 ps edges; the strobe is 10 ns high every 60 ns, 50 ns into each period
vclk clk_s 0 pulse(0 {vdd} 50n 100p 100p 9.9n 60n)
rclk clk_s clk 50
vcen cen_s 0 {vdd}
rcen cen_s cen 1k
vswap swap_s 0 0
rswap swap_s swap 1k

* comp into a kit cell's input with its wire
xreader comp 0 0 vlogic vlogic comp_read sky130_fd_sc_hd__inv_1
cwcomp comp 0 10f
