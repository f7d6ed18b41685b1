lemixtrim noise estimate
.include ../netlist/lemixtrim_core.spice
.include ../netlist/lemixtrim_bias.spice
.include ../netlist/lemixtrim_dac.spice
.include noise_parts.spice
.param lo_hold=0.3

vsupply vdd 0 {vdd}
vcore_a vdd_core_a 0 {vdd}
iref_a vdd iref_a 10u
iref_b vdd iref_b 10u

* differential source emf, split onto both halves of both copies
vin emf 0 dc 0 ac 1
ehalfp srcp vrf_dc emf 0 0.5
ehalfn srcn vrf_dc emf 0 -0.5
vrf_dc vrf_dc 0 0.9

* copy a: quad held, rf at the gm gates through 50 ohm
xbias_a vdd 0 iref_a pin_rfp_a pin_rfn_a pin_lop_a pin_lon_a grfp_a grfn_a glop_a glon_a nbias_a ndac_a lemixtrim_bias
xcore_a vdd_core_a 0 grfp_a grfn_a glop_a glon_a nbias_a outp outn vcmo_a lemixtrim_core
xdac_a vdd 0 ndac_a vdd 0 0 0 0 0 outp outn lemixtrim_dac
rsp_a srcp grfp_a 50
rsn_a srcn grfn_a 50
rpin_rfp_a pin_rfp_a 0 50
rpin_rfn_a pin_rfn_a 0 50
rpin_lop_a pin_lop_a 0 50
rpin_lon_a pin_lon_a 0 50
vhold_p hold_p 0 1.5
vhold_n hold_n 0 0.9
rhold_p hold_p glop_a 50
rhold_n hold_n glon_a 50
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* copy b: the input network as driven from the pins, for its loss at 2.41 GHz
xbias_b vdd 0 iref_b pin_rfp_b pin_rfn_b pin_lop_b pin_lon_b grfp_b grfn_b glop_b glon_b nbias_b ndac_b lemixtrim_bias
xcore_b vdd 0 grfp_b grfn_b glop_b glon_b nbias_b outp_b outn_b vcmo_b lemixtrim_core
xdac_b vdd 0 ndac_b vdd 0 0 0 0 0 outp_b outn_b lemixtrim_dac
ehalfp_b srcp_b 0 emf 0 0.5
ehalfn_b srcn_b 0 emf 0 -0.5
rsp_b srcp_b pin_rfp_b 50
rsn_b srcn_b pin_rfn_b 50
vlo_b emflo_b 0 dc 0 ac 0
elop_b srclop_b 0 emflo_b 0 0.5
elon_b srclon_b 0 emflo_b 0 -0.5
rpin_lop_b srclop_b pin_lop_b 50
rpin_lon_b srclon_b pin_lon_b 50
rhold_pb hold_p glop_b 50
rhold_nb hold_n glon_b 50
cloadpb outp_b 0 0.5p
cloadnb outn_b 0 0.5p

.control
set num_threads=1

* hold the gates at the bias block's own common modes, read with the holds open, because the
* 50 ohm holds would pull on vcmrf and vcmlo through rb
alter rsp_a resistance=1e12
alter rsn_a resistance=1e12
alter rhold_p resistance=1e12
alter rhold_n resistance=1e12
op
let vcmrf = v(xbias_a.vcmrf)
let vhigh = v(xbias_a.vcmlo) + 0.3
let vlow = v(xbias_a.vcmlo) - 0.3
alter vrf_dc dc = $&vcmrf
alter vhold_p dc = $&vhigh
alter vhold_n dc = $&vlow
alter rsp_a resistance=50
alter rsn_a resistance=50
alter rhold_p resistance=50
alter rhold_n resistance=50
op
let vcmrf = v(xbias_a.vcmrf)
let vcmlo = v(xbias_a.vcmlo)
let load_drop_v = v(vdd_core_a) - v(outp)
let core_current_a = -i(vcore_a)
print vcmrf vcmlo load_drop_v core_current_a > noise_op.txt

* the noise parts at the mixer's own levels
let pair_current = core_current_a / 2
let load_ohms = load_drop_v / pair_current
let outp_level = v(outp)
let pair_level = v(outp) + load_drop_v / 2
alter vlevel_dn dc = $&outp_level
alter rload_p_dn resistance = $&load_ohms
alter rload_n_dn resistance = $&load_ohms
alter vgate_sw dc = $&vcmlo
alter itail_sw dc = $&pair_current
alter vlevel_sw dc = $&pair_level
alter rsw_p resistance = $&load_ohms
alter rsw_n resistance = $&load_ohms

* input network loss at 2.41 GHz, copy b
ac lin 1 2.41g 2.41g
let k_gate_rf = abs(v(grfp_b) - v(grfn_b))
print k_gate_rf > noise_rf.txt

* lo at the gates per unit of differential emf at 2.4 GHz, copy b with its holds open
alter vin acmag=0
alter vlo_b acmag=1
alter rhold_pb resistance=1e12
alter rhold_nb resistance=1e12
ac lin 1 2.4g 2.4g
let k_gate_lo = abs(v(glop_b) - v(glon_b))
print k_gate_lo > noise_lo.txt
alter vlo_b acmag=0
alter rhold_pb resistance=50
alter rhold_nb resistance=50
alter vin acmag=1

* held-quad gain at the if and at 100 MHz, copy a
ac lin 1 10meg 10meg
let gain_held = abs(v(outp) - v(outn))
let k_gate_if = abs(v(grfp_a) - v(grfn_a))
print gain_held k_gate_if > noise_if.txt
ac lin 1 100meg 100meg
let gain_held_high = abs(v(outp) - v(outn))
print gain_held_high > noise_high.txt

* total output noise at both frequencies, copy a; flicker and white are split from these
* two, because extraction renames the devices behind each contribution
noise v(outp, outn) vin lin 1 10meg 10meg
let onoise_if = onoise_spectrum
print onoise_if > noise_out.txt
noise v(outp, outn) vin lin 1 100meg 100meg
let onoise_high = onoise_spectrum
print onoise_high > noise_out_high.txt

* the dac's own output noise at midscale, and one switching pair's input-referred noise, both
* at the if and at 100 MHz so the flicker parts can be split off
noise v(outp_dn, outn_dn) vprobe_dn lin 1 10meg 10meg
let dac_noise_if = onoise_spectrum
print dac_noise_if > noise_dac.txt
noise v(outp_dn, outn_dn) vprobe_dn lin 1 100meg 100meg
let dac_noise_high = onoise_spectrum
print dac_noise_high > noise_dac_high.txt
noise v(drainp_sw, drainn_sw) vin_sw lin 1 10meg 10meg
let pair_noise_if = inoise_spectrum
print pair_noise_if > noise_pair.txt
noise v(drainp_sw, drainn_sw) vin_sw lin 1 100meg 100meg
let pair_noise_high = inoise_spectrum
print pair_noise_high > noise_pair_high.txt
.endc
.end
