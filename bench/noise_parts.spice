* noise parts shared by the noise bench and the model's block runs. both set the levels,
* currents and resistances below with alter from their own operating point before .noise

* the dac at midscale with its own bias block, on noiseless loads at the mixer's output level,
* so the differential noise is the dac's alone; vprobe_dn only gives .noise an input
xbias_dn vdd 0 iref_dn pin_rfp_dn pin_rfn_dn pin_lop_dn pin_lon_dn grfp_dn grfn_dn glop_dn glon_dn nbias_dn ndac_dn pd_dn lemixtrim_bias
iref_dn vdd iref_dn 10u
rpin_rfp_dn pin_rfp_dn 0 50
rpin_rfn_dn pin_rfn_dn 0 50
rpin_lop_dn pin_lop_dn 0 50
rpin_lon_dn pin_lon_dn 0 50
xdac_dn vdd 0 ndac_dn vdd 0 0 0 0 0 outp_dn outn_dn lemixtrim_dac
vlevel_dn level_dn 0 dc 1.35
vprobe_dn level_dn probe_dn dc 0 ac 0
rload_p_dn level_dn outp_dn 1.1k noisy=0
rload_n_dn probe_dn outn_dn 1.1k noisy=0

* one switching pair of the quad at its crossing, each switch at half the pair's current, from
* a noiseless tail into noiseless loads, so the input-referred noise is the pair's own
vgate_sw gate_sw 0 dc 1.3
vin_sw gatep_sw gate_sw dc 0 ac 1
xsw_p drainp_sw gatep_sw source_sw 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xsw_n drainn_sw gate_sw source_sw 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
itail_sw source_sw 0 dc 0.4m
vlevel_sw level_sw 0 dc 1.6
rsw_p level_sw drainp_sw 1.1k noisy=0
rsw_n level_sw drainn_sw 1.1k noisy=0
