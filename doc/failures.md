# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the run
that showed them.

## Conversion gain short at typical

The first sizes (switches 24 um, Rdeg about 170 ohm in two 3 um segments) gave 5.96 dB at tt
against the 6 dB limit, in a plain ngspice run of the whole mixer with the RF tones of the mixer
bench. The gm pair had the planned gm of 6.1 mS and the loads about 1.1 kohm, so Gm x RL predicted
8.5 dB. The loss was in the commutation. The gate amplitude of the RF was only 0.45 dB below the
pins, but with 0.58 V of differential LO at the gates the quad spends about a fifth of each cycle
in transition, so the measured switching efficiency was near 0.75, not the 0.96 of the budget.
The fix lowered Rdeg to about 85 ohm (four 3 um segments, gm x Rdeg/2 near 0.26) and widened the
switches to 36 um, which gave 7.35 dB at tt and 5.41 dB at ff
(`signoff sim signoff/lemixtrim.toml mixer --corner tt`, then `--corner ff`). With the later bias
changes below, `signoff run signoff/lemixtrim.toml` gives 7.67 dB at tt and 5.95 dB at ff.

## Tail and gm pair short of saturation margin

With I x R_tail near 0.2 V and VCMLO only 0.21 V above VCMRF, the tails had 0.05 V above their
saturation voltage at ss and -40 C, and the gm pair 0.13 V, while the quad had 0.47 V to spare
(plain ngspice sweep of the core with the replica stack, kit corners at nominal resistance).
R_tail was lengthened from 28.6 to 34 um and R_lo from 25.4 to 38 um, which moved the spare
headroom from the quad to the gm pair and the tails. The mixer bench of
`signoff run signoff/lemixtrim.toml` then printed smallest margins of 0.109 V (tail, ff),
0.277 V (gm pair, ss) and 0.207 V (quad, ss).

## Mirror ratios off through width binning

Tails of eight 8.5 um fingers, and then of forty 1.7 um fingers, against a single 1.7 um
reference diode carried 0.39 to 0.45 mA over the corners instead of 0.40 mA. ngspice bins a
fingered device on its total width, so the 68 um tail and the 1.7 um diode used different model
bins. The replica current showed the same error (16.6 uA instead of 20 uA at tt). The reference
diode is now one 7 um by 2 um finger and each tail forty of them, so both sit in the widest width
bin, as the DAC's 7 um units do. The tails then carried 0.383 to 0.386 mA at tt, ss and ff
(operating points of the mixer bench's netlists), and the replica 19 uA at tt.

## DAC carry short with equal switches

With every steering switch at the minimum 0.42 um, bit 5 (14.5 uA) sat at a lower tail voltage
than the small bits, and came out 0.26 LSB short of bits 4 to 0 at the midscale carry, in the
DAC's own bench (`make dac`, tt). The switches of the upper three bits now widen with their
current (3.36, 1.68 and 0.84 um), so every sink sits near the same voltage. The carry DNL is then
+0.04 LSB at tt, +0.16 LSB at ss and -0.02 LSB at ff, and 40 mismatch seeds at tt give a worst of
0.42 LSB with every seed monotonic. Scaling every switch with its current would gain only about
0.05 LSB more at ss, for 3.7 times the output capacitance.

## DAC step four times too large

A first bias block fed the DAC gate from a placeholder diode of 22 um at L = 2 um, while the DAC
units are 7 um by 4 um. The unit current came out near 1.6 uA, and the trim search on sample 5
saw about 3.7 mV per code, so the trimmed offset could reach 1.85 mV against the 2 mV limit. The
NDAC diode is now 22 fingers of the DAC's own 7 um by 4 um unit at 10 uA, and a 30-sample
trim at tt left at most 0.46 mV (`signoff run signoff/lemixtrim.toml`).

## Noise estimate counted the transconductor's flicker

The first noise estimate gave 16.8 to 17.8 dB against the 14 dB stretch limit
(`signoff run signoff/lemixtrim.toml`). The contributions of the held-quad run at 10 MHz showed
that the gm pair's flicker noise was the largest term, about 22 nV/sqrt(Hz) at the output from
each device against 8.5 nV/sqrt(Hz) of its channel thermal noise. In the running mixer the quad
multiplies the transconductor's output current by the LO, so that flicker lands near the LO and
not at the IF. The held run cannot commutate, so it counted it in full. The estimate now leaves
out the flicker terms of the transconductor's devices and keeps every other contribution,
including the DAC's and the loads', which reach the output without commutation. It also prints
the held figure, with the flicker, as nf_dsb_held_db. The estimate is 10.9 to 11.6 dB over the
three corners (`signoff sim signoff/lemixtrim.toml noise --corner tt`, then ss and ff).

## Replica pmos in triode at low supply

The first bias block fed the replica stack from a pmos of w/l 16 at l = 1 um, with VCMLO 0.35 V
above the output DC. At ss, 1.62 V and -40 C the pmos kept 0.13 V of drain room against a Vdsat
of 0.15 V, so it sat in triode and the replica current fell to 16.9 uA from 19.2 uA at tt. At
1.62 V and 85 C the margin was -43 mV at ss and 14 mV at tt (operating points of the whole
macro at each corner and drift point, plain ngspice with hsa binning). Widening the mirror
alone to w/l 128 left 41 mV at ss and 85 C, and its current still moved by 6.4 % with the
supply. The mirror is now w/l 128 at l = 2 um (thirty-two 8 um fingers), which lowers Vdsat and
the channel-length modulation together, and R_lo is shortened from 38 to 24 um, which moves
VCMLO 0.11 V down and gives the room to the pmos and the quad at the cost of the gm pair. Over
tt, ss, ff and the twelve drift points of the nominal extracted macro the pmos then keeps at
least 0.11 V at the corners and 73 mV at the drift points over 10 mismatch samples, and the
replica current stays within -4.2 % and +2.7 % of the 19.84 uA at tt
(`signoff run signoff/lemixtrim.toml`, rows bias_saturation_margin,
drift_bias_saturation_margin, replica_current and the two drift_replica_current rows). A first
choice of 26 um left only 56 mV at the drift points with mismatch, so R_lo was shortened once
more.

## Drawn rows that failed DRC first

Each row of the core was first drawn with the kit's own device geometry and then failed one or
more rules in `signoff run ... --only drc`, in ways that the device generator alone never shows.

| Row | Rule | Cause | Fix |
|---|---|---|---|
| tails | nsdm.1 | two sub-rows stacked at the gate-bar spacing left their implants 0.34 um apart | one nsdm box over the gap |
| tails | licon.9, psdm.5a (Magic) | a poly contact 0.21 um from the p+ tap | 0.62 um between tap and diffusion |
| gm, loads | psdm.1, npc.2 | resistor segments 0.3 um apart, each with its own implant and nitride cut | one psdm and one npc box over every segment |
| gm, loads | poly.9 (Magic) | resistor poly 0.2 and 0.4 um from a tap, against 0.48 um | segments moved 0.5 um or more off the taps |
| core | licon.1, licon.2, ct.2 | the tap ring's side strips drew contact arrays into its corners, over those of the bottom and top strips | side contacts stop 0.2 um short of the corners, with the tap, li and met1 drawn through |

## Margins read as zero or halved on the extracted core

Two measurements of the new op and drift benches were wrong on their first runs. The drift
bench read the replica current as exactly 0 uA at every drift point, because a device parameter
that is not saved reads as zero in a transient rather than failing. The current is now saved
with the margins, and a replica current at or below zero fails the run. On the extracted core
the op bench gave a tail current of 193 uA instead of 385 uA, because Magic writes a finger's
drain and source in either order and the sum took only the fingers whose drain came first. The
sum now takes every tail finger with SP or SN on either terminal, and the margins use the
magnitude of Vds.

## Model gain 1.3 dB above the transistors

The first model followed the plan's equations alone: CG = k_in x (2/pi) x eta x Gm x RL, with
eta from the held quad's DC transfer curve under the LO amplitude found at the gates. On the
extracted core it predicted 8.48, 9.95 and 6.67 dB at tt, ss and ff against 7.15, 8.69 and
5.43 dB from the whole-mixer transient, 1.24 to 1.32 dB too high, so model_gain_agreement
failed at every corner (prototype runs of the block deck and the mixer deck at each corner). The
transient put k_in and the LO amplitude at the gates within 0.5 % of the AC runs, and the same
mixer with its LO at 240 MHz came within 0.31 dB of the quasi-static model, so the missing
dB grows with the LO frequency. Adding 50 fF to IOP and ION in a copy of the extracted netlist
cost 0.49 dB more, which pointed at the quad's common-source nets. The model now reads their
time constant from the held core's excess phase at 2.41 GHz beyond the output pole, and steps
the node through the LO cycle with the steering and node gains of the DC sweep. In
`signoff run signoff/lemixtrim.toml` this takes 0.52 to 0.74 dB off the prediction and leaves
an error of 0.50 to 0.77 dB on the extracted core.

## Gate holds that pulled on the bias block

Both the noise bench and the first model deck held the gm and quad gates through 50 ohm at the
bias block's common modes by repeating an operating point, since the holds pull on VCMRF and
VCMLO through Rb. The repetition converges by only about a tenth per step, so after four steps
the noise bench held the gm gates about 50 mV below VCMRF, and the model's first deck, which
moved both holds by the secant rule at once, oscillated and stopped. Both now read VCMRF and
VCMLO with the hold resistors altered open, set the holds there, and close them again. The noise
bench's estimate at tt moved from 12.0 to 11.9 dB (`signoff run signoff/lemixtrim.toml`).

## Model bench that stopped under the planted fault

The first run of the fault tail_reference_ratio_model was not a catch: with the tails nearly
off, the held core's output at 2.41 GHz is its own feedthrough, its phase read as a 173 deg lag,
and the model stopped with an error instead of printing a low gain, while its noise path
stopped on output noise that rose with frequency. A core with no readable node pole now goes on
without that correction and prints node_factor_measured = 0, and the noise, offset and IIP2
paths report their failure and leave the gain alone. Under the fault the model then predicts
-23.3 dB at tt against -31.4 dB from the transistors (the model bench run by hand on the fault's
patched netlists), and -21.4 to -25.5 dB over the corners in the faults check of
`signoff run signoff/lemixtrim.toml`. A test of the sweep reader found a
precedence slip in the sweep-span check (`not a and b`), which let a hold outside the sweep pass.

## Model IIP2 above the transistors

The two-tone run of `make im2` (`signoff sim im2/lemixtrim_im2.toml im2 --corner tt`) lowered the OUTP load by 4.49 % in the bench and measured an IIP2
of 62.2 dBm for the part that the imbalance adds, where the model gives 71.8 dBm for the same
imbalance. The model's common-mode a2 comes from a DC sweep of the held core, so it misses the
RF-rate currents at the tails' and the quad's common-source nets, and the drawn core's own
IM2 (69.2 dBm with no imbalance) has no term in the draw at all. The model is left as it is,
because its worst draw of 66.7 dBm stands well above the stretch limit of 40 dBm even 10 dB
lower, and the README records the comparison.

## Bias lookups that found fingers instead of devices

With the bias block drawn, the op bench on its extraction stopped with "expected one ndac diode
in the bias block, found 11" (`signoff sim signoff/lemixtrim.toml op --corner tt`). Magic writes
every finger as its own device and puts the drain on either channel end, so the NDAC diode came
out as 22 fingers, half of them written with NDAC as the source, and the replica PMOS as 32
fingers with VCMLO on either end. The bench now collects every finger whose channel touches
NDAC or VCMLO and sums their currents, and the replica lookup refuses fingers with more than one
gate net. The same run then printed 19.84 uA of replica current and 0.457 uA per DAC unit,
as on the schematic.

## Reference feed written as one two-finger device

xmn1 was written as one device of two fingers (nf=2), which models a shared drain, while its
fingers are drawn on two diffusions either side of xmref. At ss the schematic read 19.005 uA of
replica current and the extraction 18.927 uA (bench/bias.sp of signoff/bias.toml). xmn1 is now
written as the two one-finger devices that are drawn, and the schematic reads 18.928 uA. That
leaves 0.7 % above the 18.8 uA edge of the replica row at ss, which the op and drift benches
watch at every corner.

## Met1 short of its mcons at the ends of a column

The first drawing of the DAC's steering switches failed the met1 enclosure rule (m1.5 in the
kit's KLayout deck, met1.5 in Magic's) on the 1.68 um switches of bit 4. layout/parts.mos
centred the column's mcons in a region 0.03 um in from the ends of its met1, and the column is
only 0.03 um wider than an mcon on each side, so where the centring slack was small the ends kept
0.035 um instead of 0.06 um. mos now starts the region 0.06 um in. The core's and the bias
block's shapes are unchanged by it (every width there keeps its mcon count), and the DAC passes
`signoff run signoff/dac.toml` without the wider met1 that its first cut drew round the switches.

## DAC noise that rises with frequency

The first noise estimate on the extracted DAC stopped with "noise rises with frequency" (the
noise bench under a configuration with the DAC's layout key). The DAC's output noise was
2.18e-17 V^2/Hz at 10 MHz and 2.24e-17 V^2/Hz at 100 MHz, because the inverters' white noise on
the steering gates couples into the outputs through the switches' gate capacitance and rises
with frequency, while the long sink units have almost no flicker at the IF. A white plus 1/f fit
does not hold for such a spectrum. The DAC's flicker is now taken from its fall between the two
frequencies, which is zero where the spectrum does not fall, and its white part stays in the
held run, where it already was. The switching pair's spectrum still has to fall, and the
estimate stops if it rises.

## CI past 30 minutes on the model's LO sweeps

The first clean-clone CI run with all three blocks extracted (commit acd1638) was still in the
specification phase of signoff/lemixtrim.toml after 30 minutes, with the three model runs last
and about 700 s each while the other configurations shared the cores. The model's block deck held
the opened macro for the LO sweeps and also a second macro driven from its pins, with the noise
parts, so each point of every sweep solved about 1000 devices, of which the sweeps needed fewer
than half. The pin-driven macro and the noise parts now run in a second ngspice session
(lemixtrim/model_bench.py, `pins_deck`). The model bench at tt went from 365 s to 162 s with the
same figures to five digits, and the clean-clone CI run of commit 0a72da3 took 22 min 33 s.

## Noise estimate that credited the source with an ideal commutation

The noise bench and the model gave the DSB noise figure by two routes that disagreed by 0.8 to
1.1 dB on the three extractions (12.4 to 12.7 dB from the bench, 13.2 to 13.8 dB from the model),
and the signed-off figure was the optimistic one. The bench converted the source with 2/pi times
the held gain, the conversion of an ideal square-wave LO with no loss at IOP and ION, 1.6 dB more
than the transistors convert at tt; with the source at about 6 % of the output noise, the figure
followed that credit almost one for one. The model converted the source as the transistors do
but passed the noise before the quad at full held gain, which ignores the crossings and the
common-source nets' filter. Both now call one function, noise_post.dsb_noise, with the source
converted as the transistors convert it (the bench from a transient of its own), the noise before
the quad folded through the commutation's harmonics with the filter at each, and the noise after
the quad added as it is. In the clean-clone CI run of commit 67fdb1a (`signoff run signoff/lemixtrim.toml`) the bench reads
13.13, 12.98 and 13.23 dB at tt, ss and ff and the model 12.45, 12.22 and 12.71 dB, apart by the
model's gain error to within 0.004 dB.

## Injected-noise check read against the nominal source

The first `make noise-check` run compared each output density from 5 to 100 MHz with the
nominal density of the injected trrandom current, 2 sigma^2 ts, and read -1.71 dB at IOP and ION
and -1.19 dB at the outputs, both past the check's 1 dB. The same trrandom current into a bare
1 kohm resistor, with the same seeds, read -0.80, -1.21 and +0.37 dB in that band: a 0.6 us
record holds only 58 bins there, and one realization of the source scatters by that much. The
bench now saves the injected current (@iinj[current]) and predicts each output bin from its own
realization, at the outputs bin by bin and at IOP and ION from the bins at the LO's harmonics on
both sides. The outputs then read -0.700, -0.692 and -0.693 dB for the three seeds, a real
loading by the quad's crossings that the held impedance misses; IOP and ION read -1.76 dB with
about 1 dB of scatter between seeds, which stays on signoff/pending.

## Co-simulation stopped where two code bits switched on one edge

The first on-chip trim run stopped at 546 ns with "timestep too small" (trouble with node
vauto#branch), on the clock edge where pass B's first decision dropped bit 5 and raised bit 4 at
once. A deck of the controller, the bridges and the kit buffers alone, with the macro left out,
stopped at the same instant in 21 s. The adc_bridge read the buffers' outputs with a delay of
10 ps, equal to the transient's maximum step. With the bridge delay at 1 ps (the kit buffers
ahead of it carry the real delay) the same deck and the whole loop ran to the end; a 20 ps
maximum step also ran, and was not kept, since the trim transients use 10 ps.

## Comparator that decided before its preamp had settled

In the first whole-loop runs (`signoff sim signoff/autotrim.toml autotrim --corner tt`, the
comparator's first cut) the first decision of pass A was wrong: sample 2 read its output at
-3.71 mV as positive, so pass A ended at code 32 or 33 and the final code at 30, with
-1.68 mV left. The preamp's outputs were still falling from VDD at the first strobe, 110 ns after
CEN rose. The tail's diode gate carried 32 fingers of 0.5 um by 2 um and charged from one PD
finger (0.625 uA), so it took about 300 ns to settle. The leg became four fingers (2.5 uA) and
the tail twelve fingers of 1 um by 0.5 um at a ratio of 12 (sixteen after the noise attempts
below), about a tenth of the gate area, and the preamp settles within the idle decision period. The same two samples then ended at -0.13
and 0.50 mV. The four-finger leg still moves the output by under 0.005 LSB at the first decision
(`signoff sim signoff/lemixtrim.toml comp_loop` at tt and ss).

## Comparator noise over its budget

The decision-noise budget is 0.15 mV rms with the mixer's share. The comparator's first cut, at
a 20 uA tail and 68 kohm loads, had 136, 115 and 166 uV of its own noise at tt, ss and ff (the
comparator bench's .noise estimate, 1 MHz to 10 GHz), most of it from the input pair, whose size
the 20 fF load budget on each output caps. The first attempt raised the tail to 30 uA with
45 kohm loads and 0.15 pF low-pass capacitors, which keeps the gain and the time constant: 126,
109 and 149 uV. The second raised it to 40 uA with 34 kohm and 0.2 pF: 119 uV at tt and 140 uV
at ff, with the gain at ff down to 10.1 against its floor of 10. The third traded input-pair
width for switch width at the same input capacitance (switches 2 um, pair 6.5 um): the switches'
share fell from 58 to 50 uV and the pair's rose, 122 uV in all at tt, so the second attempt was
kept. With the running mixer's share (about 100 uV at tt, from the noise bench's own output
noise through the comparator's transfer) the decision noise stays above 150 uV; the row is on
signoff/pending with its figure. The pair's size is held by the 20 fF budget on each output,
and the low-pass's time constant by the settling at ss, so closing the budget needs a change of
plan (a slower strobe or a larger load on the outputs), which was not made here.

## Controller flow that failed under make -j

The controller's flow ran clean on its own (`python3 -m lemixtrim.sar_flow`), but the first
`make check` stopped it at once with "No rule to make target ... 2_1_floorplan.sdc". `make check`
runs its configurations with -j3, and the stock flow's make inherited MAKEFLAGS with the
jobserver, so it ran its floorplan steps out of order. The flow script now drops MAKEFLAGS,
MFLAGS, MAKELEVEL and MAKEOVERRIDES, so the flow runs as a make of its own with its own
NUM_CORES; `make -j3 sar-flow` then ran it to the end.

## CI past 30 minutes with the on-chip trim

The first clean-clone CI run of the on-chip trim (commit 6258db8) was green but took 34 min
39 s: the rows of signoff/lemixtrim.toml took 1787 s and its faults 254 s, and
signoff/autotrim.toml 1857 s beside them. Every macro run now simulates the comparator's devices
too, and the on-chip trim's configuration (six 870 ns loops, the comparator's 18 runs, its
noise and loop benches and the controller's flow) took cores from the macro's rows for the whole
run, so the macro's chain of rows and faults, the longest in `make check`, stretched from 12.5 to
34 minutes. The comparator's mismatch set now runs at tt alone in CI (its runs at every corner
are recorded), and `make check` runs the on-chip trim's configuration at a lower priority (nice
10), so the macro's chain takes the cores that it can use and the on-chip runs fill the rest.
The clean-clone run of commit 2384f1d then took 24 min 2 s, with the macro's rows in 794 s.

## Core tap strips joined only through the substrate

With the core redrawn and its ring closed round the quad alone, `signoff extract` matched but
`signoff run signoff/core.toml` failed LVS: a device "reaches the rest of its net only through
the well or substrate". The tails' and the gm row's tap strips were no longer on the ring, so
they met VSS only through the substrate. The tails' outer dummy columns now cross the gate-bar
gap in met1, and met1 straps join the gm row's strips at both ends.

## Core implant over the quad

The first draft of the quad's ring laid one psdm box over the whole ring area, the quad's n+
diffusion included, and drew 8 KLayout implant overlaps and about 7,000 Magic psd.10b errors.
The implant now covers the ring strips alone.

## IOP and ION over 25 fF after the first redraw

The first redraw of the core left 25.7 and 25.0 fF on IOP and ION, because the gm drain tracks,
about 13 um a side, coupled to the substrate and to each other. The tracks moved 1 um apart and
0.6 um from the tap strip, the quad's source bus and dummies moved off the ring, and the gm
source metal covers the lower half of each column only, for 24.7 and 24.2 fF. The met1 removed
adds about 27 ohm a quad switch and 0.7 ohm to the degeneration, which a capacitance-only
extraction does not see.

## Output bars that loaded OUTN more than OUTP

Once the core's output bars crossed the whole core, OUTP and OUTN coupled by 12.1 fF and the
GLON strap loaded OUTN 0.38 fF more than OUTP, because it faced the lowest bar. A VSS shield now
covers the GLON strap, VCMO runs between OUTP and OUTN, and each bar stops at its outermost
resistor head: 5.8 fF between the outputs, 28.1 fF on each, and the LO lines see both within
0.01 fF.

## Bias block rules met after the coupling capacitors moved over the devices

Three rules failed in the bias block's first compact cut. The replica's n implant sat 0.32 um
from the mirror ring's n-tap implant (nsdm.1 asks 0.38 um), and now sits at 0.42 um. The replica
was centred on an off-grid resistor head, so snapping moved its met1 and mcon edges apart
(m1.4); that x is snapped first now. The met2 lines to the bottom-edge pins sat 0.14 to 0.22 um
from the VSS shield sheet, which is wider than 3 um and needs 0.28 um; the sheet is now cut
from one rectangle, 0.3 um off every signal met2.

## Comparator that decided one way at both signs

The first extracted comparator decided the same way at plus and minus 0.5 mV, with its trip
point about 2 mV off. The latch's la net had about 1 fF more coupling to clkg and 0.8 fF more
to CEN than lb, because both buffers stood on one side and the tracks were packed beside
unrelated nets. The buffers are now mirrored and la and lb run between two clkg tracks with
mirrored neighbours; the trip point is 0.19 mV at tt.

## Comparator bench that compared with redirections

The comparator's own deck (bench/comp.sp) finds its trip point by bisection in ngspice's
control language, where `<` and `>` are read as file redirections and vectors made after an
analysis vanish at the next `tran`. It compares with `lt` and `gt` and makes its vectors
before the first analysis.

## Macro with VDD shorted to VSS in the bottom strip

The first `signoff extract signoff/macro.toml` reported VDD and VSS shorted. The via stack that
took the bias block's VDD pin from met2 up to the strip's met4 line had a met3 pad in the path
of the strip's met3 ground line. The ground line now runs 1.2 um above the VDD line, clear of
the stack.

## Macro with PD in two pieces

LVS then found the comparator's PD apart from the bias block's. The route from the bias block
reached the channel between the DAC and the comparator on met4, and the narrow route that
continued on met3 to the comparator's pin was a second `route` call, which draws no via stack
where the first ends. The joint has its own stack now.

## Macro strip too close to the bias block's capacitors

DRC of the macro flagged the strip's met3 ground line 1.1 to 1.2 um below the coupling
capacitors' bottom plates (capm.2b_a in KLayout, capm.11 in Magic, 1.2 and 1.34 um), and a met4
spacing of 0.295 um between the rf gate's riser and a ground stack in the left channel. The
strip grew from 2.0 to 2.6 um so the ground line stays 1.49 um from every capm, and the left
channel's ground shield and lo gate moved 0.1 and 0.2 um right.

## Macro pins past the edge of the box

Magic's abstract placed the ten digital pins 0.15 um below the macro's box, because each channel
line ended on the edge with its half-width beyond it. The datasheet's pin map takes a pin's side
from the box edge that it reaches, so each line now ends half a width inside the edge.

## Comparator input capacitance over its budget once drawn

The first drawn comparator loaded each output with 22.76 fF against the row's 20 fF (17.9 fF on
its schematic). Each input ran 7.5 um of met1 across the VDD rail to a switch at the top of the
PD leg's row, and ap and an ran about 5 um more through the gate channel across five or six met2
tracks, with interleaved gate pads (4.1 fF of wiring on ap). The cross switch and the pair moved
to the bottom edge, ap and an reach the gates in li, and the rail stops short of the pins:
19.99 fF. The rest came from li-only diffusion columns with one contact where no current flows
or a cascode follows, notched ap ends and the split rail, for 18.87, 18.95 and 19.10 fF at tt, ss
and ff.

## Comparator offset spread larger on the extraction

On the same five fixed seeds the comparator's offset has a sigma of 3.97 mV on its schematic and
6.13 and then 6.30 mV at tt on its first and second drawn cuts, against the row's 3.75 mV (the
row was already open on the schematic). The offset row itself still holds every sample inside
15 mV, and the exchange cancels the offset. The cause of the rise has not been found; the
extracted fingers draw their mismatch one by one, the dummies are off, and the systematic trip
point is 0.18 mV. The row stays on signoff/pending.

## Tail-reference fault that no longer fitted the macro

With the top level drawn, the tail-reference fault's two rows could not be judged: its bias
block grows by 87 um where the 40-finger reference row runs out past the block's RF edge, and
the macro placed every block by its box, so the faulted block moved right under the channel and
the LO pins, and the extraction failed with VSS shorted to LOP, LON and TRIM5. The macro now
places the bias block by its RF pins' plate, so a wider row grows out of the macro's RF edge
without moving any pin, and the faulted macro matches its netlist again.

## Datasheet record reader that refused failed runs

A reader merged from the two sample records would have rejected a `make autotrim-all` record
that holds a failed run, which autotrim_runs writes as the seed, empty figures and the reason.
Such a line now reads as a failure with its reason, and a test case covers it.

## Comparator settling at ss past its limit once drawn

The first clean-clone CI run with the drawn comparator (commit 70e7ebd) failed one row: the error
at the strobe after a 16 LSB step was 0.102 LSB at ss against 0.1 (0.063 LSB on the schematic).
Magic counts about 14 fF more on each low-pass output beside the MIM, so the low-pass slowed
from 9.4 to 10.0 ns at ss. The MIMs went from 10 um to 9.4 um a side, which brings the low-pass
back to 8.9 ns at ss and the error to 0.048 LSB (`signoff sim signoff/autotrim.toml comp_loop
--corner ss`); the LO ripple at the latch rose to 2.9 uV against 50, and the low-pass's kT/C
share rises by about 6 %.

## Comparator switch ends shorter than the kit's source/drain length

The cross switch's two end diffusions (ap) were cut back to a 0.15 um strip along the gate and a
tab round their one contact, to take about a third off their junctions on the 20 fF input
budget. That breaks the kit's poly.7, a 0.25 um source/drain length past every gate, in two
places on the low-vt pfets. Signoff's DRC passed it: sky130A_mr.drc does not code poly.7, and
Magic's tech file holds it only on standard-vt fets. The kit's older sky130A.lydrc, run with its
front-end rules on, marked both. The ends are now drawn in full (0.265 um, 0.3975 um2 a junction
instead of 0.258 um2), and `make source-drain` holds poly.7 on every drawn gate in `make check`.
The larger pin load rose from 18.87 to 19.08 fF at tt (`signoff sim signoff/autotrim.toml comp
--corner tt`), against 20 fF.

## On-chip trims past their time-outs in CI

The clean-clone CI run of commit 4fa3e3a (2026-12-27) ended in SIGNOFF FAIL on
signoff/autotrim.toml with no figure from any of the six on-chip trims or from two of the
comparator's five mismatch samples. Each had run past its time-out (45 minutes for the loop, 30
for the comparator's bench). They run at nice 10 and get the cores only once the macro's rows
are done, and the macro's rows took 44 minutes where the run of commit 5236657 took 31. The same
machine, otherwise idle, ran one trim at tt in 21 min 2 s with the comparator's change and in
19 min 53 s without it, the two runs partly side by side (`signoff sim signoff/autotrim.toml
autotrim --corner tt --samples 0 -j 1` on clones of 4fa3e3a and 2e4b6ee, the same code and
offsets 0.02 uV apart), so the change did not slow the loop. signoff/autotrim.toml now sets
patience = 2, which doubles its time-outs, and no figure or limit changed.
