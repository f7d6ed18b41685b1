# lemixtrim

lemixtrim is a trimmed double-balanced NMOS Gilbert-cell downconversion mixer for the zero-IF
receiver of a 2.4 GHz radio, built as a SKY130 hard macro on 1.8 V devices. A
resistor-degenerated NMOS pair with split tails turns the differential RF voltage into current, an
NMOS quad commutates it at the LO rate, and res_high_po loads turn the baseband current back into
voltage. A 6-bit current-steering DAC sinks a differential current from the loads to cancel the
output DC offset, and a production search sets its code through static pins. The main figure is
the output DC offset after trim, within 2 mV. The whole macro is drawn (core, bias block, DAC,
trim comparator and the top level with its routing, supplies, pins and abstract), and every row is
judged on its extraction. The macro can also trim itself: a clocked comparator on the outputs and a
search controller in logic beside the macro find the code in two passes with the comparator's
inputs exchanged, so that its own offset cancels (section On-chip trim).

Every bias comes from the 10 uA reference at IREF. The RF and LO common modes come from a replica
stack (a PMOS mirror into R_lo, a diode-connected replica of the gm pair, and R_tail), so the
stack tracks threshold and the resistor corner. The output common mode is sensed at VCMO and not
regulated, so the macro has no feedback loop to stabilise and no self-biased loop to start.

## Block diagram

```
        VDD ──────────┬───────────────────────┬────────────
                  RLP 1.1k                RLN 1.1k
                      │ OUTP ──Rcm──┬──Rcm── OUTN │
                      │           VCMO            │ ◄── DAC: 63 x 0.45 uA, steered
   LOP ─Cc─ GLOP ─────┤  quad M5 M6 M7 M8   ├─────│     by TRIM5..TRIM0
   LON ─Cc─ GLON ─────┤  (LO commutates)    │     │
                     IOP                   ION
   RFP ─Cc─ GRFP ── M1 ┤ ───── Rdeg ───── ├ M2 ── GRFN ─Cc─ RFN
                     M3 0.4 mA        0.4 mA M4 (split tails)
                                VSS
   IREF 10 uA ──► bias: NBIAS (tails), NDAC (DAC), VCMRF and VCMLO through Rb, PD (comparator)

   OUTP, OUTN ──► comparator: cross switch (SWAP), preamp, low-pass, latch ──► COMP
                  strobe CLK, enable CEN; its tail from a leg of its own on PD
```

## Results

Extracted figures come from `signoff run signoff/lemixtrim.toml`, which simulates the whole macro
as Magic extracts it from build/lemixtrim.gds (capacitance only), with the real wiring between
its blocks and the drawn comparator. Its notes read "Configured netlists", which signoff writes
only when no cell is simulated from its schematic. Schematic figures come from
results/schematic.csv, the committed record that `make schematic` writes from its run of
`signoff sim signoff/lemixtrim.toml mixer op trim drift noise dac model --schematic --out
build/schematic` (made on 2026-12-26 at 01:22 UTC, as the record says), which simulates the
blocks' schematics as LVS compares them, without their wiring. CI does not run the schematic
column; the datasheet reads the record and says whether its sources have changed since. The
record predates the comparator, the bias block's PD port and the redrawn blocks, so many of its
sources have changed and its figures are those of the macro without them. The extracted figures
are those of the clean-clone CI run of commit ea112d9 (2026-12-26). Against the run before the
top level was drawn (three blocks extracted, the comparator's schematic and estimated wire
loads), the gain rose by 0.30 to 0.38 dB over the corners with the core's lighter IOP and ION,
the bandwidth fell from 223, 201 and 255 MHz to 218, 197 and 250 MHz at tt, ss and ff with the
top level's wiring on the outputs, and the worst trimmed drift rose from 0.58 to 0.70 mV. Both
runs use the kit's models with junction areas (tt: 1.8 V, 27 C; ss: 1.62 V, -40 C, high resistors
and capacitors; ff: 1.98 V, 85 C, low resistors and capacitors).

| Figure | Specification | tt sch. | tt extr. | ss sch. | ss extr. | ff sch. | ff extr. | Status |
|---|---|---|---|---|---|---|---|---|
| Conversion gain at 10 MHz IF (dB) | at least 6 (tt), 4 (every corner) | 7.85 | 7.45 | 9.35 | 8.96 | 6.18 | 5.78 | met, whole macro extracted |
| Baseband -3 dB bandwidth (MHz) | at least 40 | 264 | 218 | 233 | 197 | 311 | 250 | met, whole macro extracted |
| Supply power (mW) | at most 3 (tt) | 1.55 | 1.55 | 1.40 | 1.39 | 1.70 | 1.72 | met, whole macro extracted |
| Trimmed offset, worst of 30 samples (mV) | within 2 | 0.46 | 0.50 | | | | | met, whole macro extracted |
| Trimmed drift over supply and temperature, worst of 10 samples (mV) | within 8 | 0.48 | 0.70 | 0.52 | 0.67 | 0.43 | 0.64 | met, whole macro extracted |
| DSB noise figure, estimate from .noise (dB) | at most 14 (stretch) | 12.5 | 13.0 | 12.4 | 12.9 | 12.6 | 13.1 | met, whole macro extracted, estimate |
| Smallest saturation margin of the core over the LO cycle (V, project row) | at least 0.05 | 0.161 | 0.161 | 0.198 | 0.200 | 0.110 | 0.113 | met, whole macro extracted |
| Smallest saturation margin of the core at the drift points, 10 samples (V, project row) | at least 0.05 | 0.132 | 0.129 | 0.134 | 0.145 | 0.085 | 0.085 | met, whole macro extracted |
| Smallest saturation margin of the bias block (V, project row) | at least 0.05 | 0.378 | 0.377 | 0.114 | 0.113 | 0.421 | 0.420 | met, whole macro extracted |
| Smallest saturation margin of the bias block at the drift points, 10 samples (V, project row) | at least 0.05 | 0.184 | 0.188 | 0.081 | 0.084 | 0.303 | 0.308 | met, whole macro extracted |
| Replica current (uA, project row) | 18.8 to 20.8 | 19.84 | 19.84 | 18.93 | 18.93 | 20.40 | 20.40 | met, whole macro extracted |
| Replica current at the drift points, nominal devices (uA, project rows) | 18.8 to 20.8 | 19.15 to 20.33 | 19.15 to 20.33 | 18.94 to 20.23 | 18.94 to 20.23 | 19.31 to 20.44 | 19.31 to 20.43 | met, whole macro extracted |
| Trim direction, code 0 less code 63 with the LO at rest (mV, project row) | at least 20 | 45.1 | 45.1 | 45.7 | 45.8 | 43.6 | 43.5 | met, whole macro extracted |
| Model gain against the whole-mixer transient (dB) | within 1 | 0.46 | 0.69 | 0.54 | 0.75 | 0.28 | 0.52 | met, whole macro extracted |
| IIP2 after trim, worst of 1000 model draws (dBm) | at least +40 (stretch) | 67.0 | 67.0 | 66.5 | 66.5 | 67.1 | 67.2 | met, model |
| Conversion gain that the model predicts (dB, project row) | at least 4 | 8.31 | 8.14 | 9.89 | 9.71 | 6.46 | 6.30 | met, model |
| On-chip trim residual, worst of 1000 model draws (mV, project row) | within 2 | | 1.24 | | 1.19 | | 1.16 | met, model |

Extraction costs 0.39 to 0.40 dB of gain over the corners. Most of it is the capacitance on IOP
and ION, now 24.7 and 24.2 fF each in the core's extraction against the 12 fF that the first cut
estimated, which shunts RF current at 2.4 GHz before the quad; at 42 fF, before the core was
redrawn, extraction cost 0.69 to 0.77 dB.

`make trim-all` on the three extractions (JOBS=3, 2026-12-25, 7 min 10 s) gives an untrimmed
offset with a sigma of 3.01 mV and a worst sample of -7.09 mV, so the +/-31.5 mV span of the DAC
covers 10.5 sigma, and the worst trimmed sample is -0.414 mV (results/trim_all.csv). The nominal extracted core has -0.79 mV of
untrimmed offset at tt against -0.49 mV for its schematic. The replica current rows at the
drift points judge nominal devices, because the mirrors' own mismatch adds to the supply and
temperature drift. A run of the drift bench over its 10 mismatch samples, made with an earlier
R_lo of 26 um and not repeated at the present 24 um, put the current between 18.05 and
20.92 uA.

### Noise figure

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The noise bench (`python3 -m lemixtrim.noise_bench`, `make noise
CORNER=tt`) and the model bench both sum it by one function, `dsb_noise` of
lemixtrim/noise_post.py, from held runs of their own on the opened macro, by three rules:

- The source converts as the transistors convert it. The noise bench runs the mixer bench's deck
  as a transient of its own and takes the output at 10 MHz per volt of the source's emf; the
  model takes its own gain, k_in x (2/pi) x eta x Gm x RL x F, referred to the emf.
- Noise that enters before the quad (the transconductor, its tails and Rdeg) reaches the IF
  folded from every LO harmonic k through the quad's commutation, |c_k|^2 each, weighted by the
  common-source nets' filter |H(k f_LO)|^2, one pole at their held time constant (28 ps at tt).
  The quad is held through 50 ohm at 24 phases of a quarter of the LO cycle, at the LO amplitude
  found at its gates, and at its peak; each phase gives the commutation p (the held gain over
  that at the peak) and the white output noise (from .noise at 10 MHz and 100 MHz, with the
  flicker split off). What a phase adds to the commutated rest is the switching pairs' own noise
  at their crossings.
- Noise that enters after the quad adds as it is: the loads and Rcm as 4kT times the real part
  of the outputs' differential impedance, read with a current between OUTP and OUTN, and the
  DAC's white noise.

The flicker terms that reach the IF without commutation are added as before, from the noise
parts of bench/noise_parts.spice: the DAC's output noise at midscale on noiseless loads, whose
fall from 10 MHz to 100 MHz is its flicker, and one switching pair's input-referred flicker at
its crossing, which moves the LO's crossings as a switch offset does and reaches the output
through the load drop and the mean steering slope, now taken from the held phases by both
benches. The quad moves the transconductor's and the tails' flicker to the LO, so the held runs'
flicker is left out.

From `signoff run signoff/lemixtrim.toml` on the three extractions, in the clean-clone CI run of
commit 67fdb1a (the figures of the datasheet's Noise section):

| Figure | tt | ss | ff |
|---|---|---|---|
| DSB noise figure, noise bench (dB) | 13.13 | 12.98 | 13.23 |
| DSB noise figure, model (dB) | 12.45 | 12.22 | 12.71 |
| noise bench less model (dB) | 0.675 | 0.760 | 0.515 |
| model gain less transient gain (dB) | 0.680 | 0.769 | 0.512 |
| without the common-source filter, noise bench (dB) | 13.65 | 13.45 | 13.77 |
| output noise at the IF, differential (nV/sqrt(Hz)) | 18.4 | 19.0 | 16.7 |
| shares: source, before the quad, switches at crossings, after the quad, switches' flicker | 0.049, 0.536, 0.097, 0.167, 0.151 | 0.050, 0.576, 0.091, 0.147, 0.137 | 0.048, 0.507, 0.105, 0.196, 0.145 |

The two benches differ only in the source's conversion, so their figures differ by the model's
gain error to within 0.004 dB, inside the 0.2 dB that the plan allows beyond it. Against the
earlier estimate, which credited the source with 2/pi times the held gain (12.5, 12.4 and
12.7 dB on the extractions), the noise bench's figure rose by 0.5 to 0.6 dB, and the model's
fell by 1.0 to 1.1 dB (it had passed the noise before the quad at full held gain). The stretch
row's limit of 14 dB is met at every corner with 0.77 dB to spare.

`make noise-check` (`signoff run noisecheck/lemixtrim_noisecheck.toml`, outside CI, 15 min 25 s
on seven cores on 2026-12-26) checks the folding, which no .noise run can show. It injects a
seeded white current (trrandom, 20 uA held for 10 ps, seeds 1 to 3) into the running mixer on
the three extractions at tt, the LO on and the RF pins quiet, once between ION and IOP and once
between OUTN and OUTP, and sets the output's density from 5 to 100 MHz, over 0.6 us after 20 ns
of settling, against the method's prediction from the injected current's own realization: at
the outputs their held differential impedance (2108 ohm), at IOP and ION the held transimpedance
(2000 ohm) times the commutation's harmonics with the common-source filter, each output bin
taking the current at the LO's harmonics on both sides of it. A run with nothing injected shows
the simulator's floor at 3e-11 of the prediction.

| Injection | Output against the prediction (dB), seeds 1, 2, 3 | Mean (dB) | Row (at most 1 dB) |
|---|---|---|---|
| at the outputs | -0.700, -0.692, -0.693 | -0.695 | met |
| at IOP and ION | -1.289, -2.385, -1.689 | -1.764 | not met, on signoff/pending |

The running mixer gives less output than the method predicts at both points, so the method is
pessimistic, and its figure stands as the estimate. At the outputs the switching pairs at their
crossings join OUTP and OUTN through their channels: held at the 24 phases, the outputs'
differential impedance falls from 2108 ohm at the peak to 1521 ohm near a crossing, and the mean
of its square is 0.38 dB below the peak's, about half of the 0.70 dB (a one-off run of the noise
bench's held deck at tt on 2026-12-26, with an AC current between OUTN and OUTP at each phase;
its script was not committed).
At IOP and ION the same loading adds to what the held fold leaves out (the common-source nets'
time constant changing over the cycle); the three seeds there scatter by about 1 dB, because
each output bin sums the current at several LO sidebands with phases that do not cancel within
one record. Taken at face value, the two readings would put the noise figure about 1 dB lower.
The first run of the check, against the source's nominal density, read -1.71 and -1.19 dB, most
of which was the scatter of one record's source over 58 bins (Design failures, "Injected-noise
check read against the nominal source").

The method still leaves out the transconductor's and the tails' flicker that mismatch leaves at
the IF; the change of the common-source nets' time constant over the LO cycle, taken at its held
value; the source's noise at the LO's harmonics through the input network as it stands at the
IF; and any noise that a moving quad makes and a held one does not.

The corner crossings that the ranges allow are recorded in doc/crossings.md.

## Layout

The whole macro is drawn. layout/macro.py places the four blocks, routes the nets between them
along listed paths on met2 to met4 (no router), runs the supplies on met5 and labels every pin on
metal at the edge of the box; `make gds` draws the blocks and the macro into build/, and Magic
writes the abstract build/lemixtrim.lef from the GDS (`lef write lemixtrim -hide`). The bias block
lies along the bottom edge with the RF pins on the left edge and the LO pins on the right, so a
second copy mirrored about the RF edge, as the quadrature pair that follows needs, meets the first
on one short symmetric RF trunk and takes its own LO phase from its far edge. The core stands
above the bias block on the RF side, the DAC beside the core and the comparator, turned over, above
the DAC. The outputs leave at the top edge, and IREF, the supplies and the ten digital pins at the
bottom edge, the digital lines down a channel beside the LO pins.

![Macro floorplan](doc/layout_macro.png)

| Edge | Pins, with their metal |
|---|---|
| left (RF) | RFP (met3, the coupling capacitor's bottom plate), RFN (met2) |
| right (LO) | LOP (met3), LON (met3) |
| top | OUTP, OUTN, VCMO (met3) |
| bottom | VSS, IREF, VDD (met2); TRIM5 to TRIM0, COMP, SWAP, CEN, CLK (met2, 0.6 um pitch) |

The gates leave the bias block's top edge on met4 stubs and reach the core's sides over a band of
seven met3 tracks, bottom up GLOP, GLON, a ground track, NDAC, PD, NBIAS and GRFN, so the LO
gates run under a ground track and the RF gate runs above it. GRFP rises straight up the left
channel beside GLOP with a grounded met4 shield between them, and GRFN and GLON rise in the gap
between the core and the DAC with a second shield beside GLON. The DAC's outputs rise in that gap
to a bus along the top edge, which feeds the top-edge pins and the comparator's inputs. PD runs
from the bias block's top edge up the gap and along the lowest of eleven tracks between the DAC
and the comparator, under the six trim lines and the comparator's four digital lines, which turn
down the channel. The supplies run on met5: VDD down the channel to the bias block's VDD pin, along
the top edge to the core's and the comparator's bars and across to the DAC's; VSS from the bias
block's shield sheet along a strip under the bias block, up the channel to the ground track and
from it to the core's ring, the DAC's ring, the comparator's bar and the two shields.

`signoff run signoff/macro.toml` holds the macro alone: DRC (the kit's KLayout deck and Magic's
full rules), LVS of the flattened layout against netlist/lemixtrim.spice, which includes its four
blocks, extraction, the abstract's check, the area row and the conversion gain from the pins at
every corner, and the planted fault vcmo_riser_on_outn (the VCMO riser dropped onto the core's
OUTN bar), which LVS catches.

Neither of those DRC decks holds the kit's poly.7 (0.25 um of diffusion past a gate) on low-vt
or high-vt fets, so `make check` runs that rule in KLayout on the four blocks and the macro
(`make source-drain`, with layout/source_drain.drc), and fails on any marker. The planted fault
notched_switch_ends in signoff/comp.toml draws the comparator's switch ends as they once were,
cut back to 0.15 um, and the rule must mark both.

| Cell | Script | Size | Area | Wiring capacitance | Own row (tt, ss, ff) |
|---|---|---|---|---|---|
| lemixtrim (macro) | layout/macro.py | 155.8 um x 156.8 um | 24,425 um2 | 3,049 fF | macro_conversion_gain, at least 4 dB: 7.45, 8.96, 5.78 dB; macro_area, at most 25,000 um2 |
| core | layout/core.py | 51.8 um x 71.2 um | 3,689 um2 | 381 fF | core_conversion_gain, at least 4 dB: 7.96, 9.40, 6.35 dB |
| bias | layout/bias.py | 144.4 um x 40.2 um | 5,812 um2 | 1,558 fF | bias_replica_current, 18.8 to 20.8 uA: 19.84, 18.93, 20.40 uA |
| DAC | layout/dac.py | 85.8 um x 60.7 um | 5,210 um2 | 546 fF | dac_step, 0.7 to 1.5 mV: 1.029, 1.094, 0.934 mV |
| comparator | layout/comp.py | 44.6 um x 36.4 um | 1,623 um2 | 240 fF | comp_delay_drawn, at most 5 ns: 1.21, 2.34, 0.86 ns |

The figures are those of `signoff run` on each configuration (report.json of build/signoff/macro,
core, bias, dac and comp), every one in SIGNOFF PASS. The four blocks take 16,334 um2, 67 %
of the macro's box; the rest is the routing band over the bias block (6.3 um), the channels beside
the core (4 um and 6.6 um), the tracks under the comparator (8.3 um), the digital channel (7.6 um),
the strip under the bias block (2.6 um) and the empty area above the core, where the outputs rise.

### Area

Before this step the three drawn blocks alone took 24,838 um2. Each recovery is the change of
its block's box, in `signoff run` on its configuration.

| Change | Area recovered |
|---|---|
| Core: tails in four sub-rows of 22 fingers near the gm row's width, the loads and common-mode resistors beside the quad inside a ring closed round it (103.1 x 77.5 um to 51.8 x 71.2 um) | 4,303 um2 |
| Bias block: the four coupling capacitors over its devices instead of a 39.1 um tier above them, over a VSS met2 shield sheet | 5,568 um2 |
| Bias block: the reference row beside the DAC's diode row, the replica and resistors over the mirror, the gate resistors in the capacitors' top margin | 339 um2 |
| Bias block: the coupling capacitors reshaped to 26 x 37 um so all seven MIMs fit one row (2.04 um wider) | -82 um2 |

The core's IOP and ION now carry 24.7 and 24.2 fF of wiring (42.2 and 41.5 fF before), within
25 fF, and its own gain on the extraction rose from 7.76, 9.22 and 6.12 dB to 7.96, 9.40 and
6.35 dB at tt, ss and ff. The shield sheet under the coupling capacitors adds 75 to 87 fF from
each RF and LO pin to VSS, on the 50 ohm side of the capacitors (RFN and LON 9 fF more than RFP
and LOP, from their lines along the bottom edge), and 0.5 to 1.3 fF on the gates.

### Core

The core (transconductor with its split tails and degeneration, switching quad and loads) is one
flat cell of three rows stacked from VSS up (the tails, the gm pair and the quad), with the loads
on the quad's flanks, mirrored about one vertical axis. Magic
extracts 152 MOSFET fingers and 20 resistor segments; the per-net table below sums the extracted
netlist of `signoff run signoff/core.toml` (build/signoff/core/netlists/lemixtrim_core.spice).

![Core layout](doc/layout_core.png)

| Row, bottom up | Contents | Matching |
|---|---|---|
| tails | M3 and M4, 40 fingers of 7 um x 2 um each, in four sub-rows of 22 fingers (20 active, a dummy at each end) | drain slots ABBAABBAAB, BAABBAABBA, ABBAABBAAB, BAABBAABBA: each pair of sub-rows a common centroid, the four point-symmetric |
| gm pair | M1 and M2, 20 fingers of 3.2 um x 0.15 um each, in units that share a drain, and the four Rdeg segments on the axis | units ABBA, mirrored about the axis with P and N exchanged, dummies at the ends |
| quad and loads | M5 to M8, 4 fingers of 9 um each, in a p-tap ring closed round them; RLP and RLN (two 2.85 um x 18 um segments each) and the Rcm snakes on the quad's flanks | quad cross-coupled 2 x 2 on the axis; loads dummy, OUTN, OUTP, dummy outwards from the ring on both flanks |

| Net | Extracted capacitance to VSS (fF) | All wiring capacitance (fF) |
|---|---|---|
| IOP, ION | 4.99, 4.69 | 24.72, 24.22 |
| OUTP, OUTN | 5.85, 3.41 | 28.07, 28.12 |
| GRFP, GRFN | 4.20, 4.26 | 15.30, 15.28 |
| GLOP, GLON | 7.37, 7.99 | 13.64, 13.95 |
| SP, SN | 23.74, 27.52 | 106.06, 109.64 |

Met1 was taken off parts of the drain and source columns to bring IOP and ION within 25 fF; that
adds about 27 ohm to each quad switch and 0.7 ohm to the 42 ohm degeneration, which the
capacitance-only extraction does not see.

### Bias block, DAC and comparator

The bias block's seven MIMs stand in one row over its devices, 1.22 times the MIMs' own area: RFP
and RFN on the left, CNB under CRF and CLO in the middle, LON and LOP on the right. Each 2 pF
coupling capacitor (26 um x 37 um) has its met3 bottom plate on its pin and its met4 top plate on
the gate, and a VSS met2 sheet lies between the bottom plates and the devices, which use only li
and met1 beneath it. The PMOS mirror (xmp0, xmp1 and xmp2, 8 um x 2 um fingers) sits in one n-well
in two rows of finger pairs in A B C B A units with a dummy at each end, and the NMOS devices in a
p-tap ring beneath it. The gates, NBIAS, PD and NDAC leave on met4 stubs at the top edge, IREF,
VDD and VSS at the bottom edge. The RF side mirrored onto the LO side matches exactly on the
capacitor, top-plate, via and resistor layers.

The DAC's 63 unit sinks (7 um x 4 um) and one spare sit in an array of 4 x 16 slots inside a
ring of 44 dummy units, two units to a diffusion with a shared source. One quadrant is mirrored
about both axes, so bits 5 to 2 have their centroids exactly on the array's centre; bit 1 takes
one diagonal of the centre four slots, and bit 0 and the spare the other. The steering pairs and
their inverters stand in one row above the array, and OUTP and OUTN leave on met3 at the edge that
faces the core. Over 40 mismatch samples at tt on the extraction (`signoff sim signoff/dac.toml dac
--corner tt --samples 40`) the DAC stays monotonic, its largest DNL is 0.276 LSB and its carry DNL
has a sigma of 0.122 LSB.

The comparator is drawn in four rows with met2 tracks between them and met1 jumpers across
them. The cross switch is one low-Vt strip (ap, INP, an, INN, ap) along the bottom edge with the
input pair directly above it in common centroid (ABBA between two dummies), so each input runs
about 2.9 um of met1 to its switch and ap and an reach the gates in li; the cascodes, loads, the
two 10 um x 10 um MIMs over one shared VSS bottom plate, the StrongARM latch, the cross switch
and the first two buffer stages are symmetric about one vertical axis. INP and INN leave at the
bottom edge, CLK, CEN, SWAP, PD and COMP at the top edge, VDD and VSS at the left edge; the macro
turns it over, so its inputs face the output bus. Its extraction holds 0.94 and 0.69 fF of
wiring on ap and an and 0.34 and 0.35 fF on INP and INN, and its load on each output is 19.1 to
19.3 fF over the corners against 20 fF (the clean-clone CI run of commit ad43738), with the
switch's end diffusions drawn to the kit's source/drain length. The single-contact switch and drain columns add about
0.5 to 0.8 kohm to each switch path, which the capacitance-only extraction does not see.

![Bias block layout](doc/layout_bias.png)

![DAC layout](doc/layout_dac.png)

![Comparator layout](doc/layout_comp.png)

## Operating point

The three extracted blocks at midscale, from the op bench of `signoff run
signoff/lemixtrim.toml` (an ngspice `op` of the whole macro, two more at codes 63 and 0 with the
LO at rest for the trim direction, and a transient over the LO cycle), which `make op CORNER=tt`
runs alone at one corner.

| Quantity | tt | ss | ff |
|---|---|---|---|
| tail current, each side | 0.385 mA | 0.383 mA | 0.384 mA |
| gm of each RF device | 6.08 mS | 6.73 mS | 5.49 mS |
| output DC | 1.36 V | 1.14 V | 1.59 V |
| gm source (tail Vds) | 0.30 V | 0.31 V | 0.27 V |
| VCMRF | 1.11 V | 1.20 V | 1.01 V |
| VCMLO | 1.34 V | 1.44 V | 1.23 V |
| replica current | 19.8 uA | 18.9 uA | 20.4 uA |
| DAC unit | 0.457 uA | 0.442 uA | 0.468 uA |
| supply current | 0.861 mA | 0.853 mA | 0.861 mA |
| code 0 less code 63, LO at rest | 45.1 mV | 45.8 mV | 43.5 mV |

The span at rest is 0.70 of the 64.8 mV that the DAC's own bench gives at tt, because the
balanced quad's drains load the outputs when the LO stands still. With the LO running, one
switch of each pair is off and the trim bench sees about 1 mV a code.

## Model

The model predicts the conversion gain, the noise figure, the offset before and after trim and
the IIP2 from block runs of the core, the bias block and the DAC. Its equations are the
functions of lemixtrim/model.py, and its mismatch draw is lemixtrim/mismatch.py. The model bench
(bench model of signoff/lemixtrim.toml, `python3 -m lemixtrim.model_bench`) makes the block
runs on the netlists that signoff simulates, so on the whole extracted macro, by node voltages
of the core's own nets. It then runs the mixer bench's own deck and post-processing as the
whole-mixer transient that the model is judged against. `make model CORNER=ss` runs it at one
corner. The block runs open the macro's flat extraction at the top level of the deck, its inner
nets renamed as the schematic expands them (xcore_iop becomes xcore.iop), so that the core's
gates can be held through 50 ohm at the bias block's own common modes.

| Parameter | Block run |
|---|---|
| Gm x RL | AC at 10 MHz from the gm gates, driven through 50 ohm, with the quad gates held at VCMLO plus and minus 0.3 V |
| output pole | the same at 200 MHz, taken as one pole |
| time constant of IOP and ION | the same at 2.41 GHz, from the phase beyond the output pole |
| eta and the steering slope | DC sweep of the held LO difference from -0.8 to 0.8 V at gate differences of plus and minus 5 mV, with the gains to the output and to IOP - ION |
| k_in, LO amplitude at the gates | AC at 2.41 GHz and 2.4 GHz of a second macro driven from its pins through 50 ohm |
| RL | DC operating points with and without 10 uA into OUTP |
| DAC step, nominal offset | DC operating points at codes 32 and 31 |
| a3, common-mode a2 | DC sweep of the gate difference from -0.1 to 0.1 V with the quad held |
| noise | the noise bench's held phases, the outputs' differential impedance and the noise parts (section Noise figure) |

The gain is CG = k_in x (2/pi) x eta x Gm x RL x F. eta is the fundamental of the held quad's
normalised transfer curve under the LO amplitude at the gates, over that of a square wave. F is
the loss at the quad's common-source nets. The node is stepped through one LO period at a time
with the sweep's gains to the output and to IOP - ION at each LO phase and the held time
constant, until it repeats, and the lower sideband of the LO gives the IF. Without F, the first
model was 1.24 to 1.32 dB above the transistors (Design failures, "Model gain 1.3 dB above the
transistors"). The noise estimate is the
noise bench's method (section Noise figure) with the model's own conversion.

Offset and IIP2 come from 1000 seeded draws (seed 1) over the kit's mismatch coefficients,
typed in from the SkyWater SKY130 SPICE models (continuous library, section "Matching constants",
and the subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__res_high_po). Every gm and switch
instance of the netlist gets its own threshold draw with the kit's short-channel and width
factors, and every load segment its own body and head draw. A draw's offset at midscale is the
nominal offset plus the load mismatch times the load drop plus the difference of the two switch
pairs' offsets times the load drop and the steering slope. The gm pair and the tails reach the
output only at the LO at first order, so they enter the IIP2 alone. Each draw is trimmed by
lemixtrim.search against offset(code) = offset(32) - step x (code - 32). The IIP2 takes the
differential a2 that the gm pair's offset makes of the held core's a3, through the switch
offsets, and the common-mode a2 through the load and switch mismatch. It is referred to the
differential pin voltage, as the conversion gain is, and given as power across 100 ohm. A draw
with no second-order term has no intercept and is reported as unbounded.

From `signoff run signoff/lemixtrim.toml` (the three extracted blocks):

| Figure | tt | ss | ff |
|---|---|---|---|
| Gm x RL, quad held | 4.63 | 5.40 | 3.81 |
| eta | 0.964 | 0.973 | 0.960 |
| k_in | 0.933 | 0.940 | 0.924 |
| LO amplitude at the gates (V peak, differential) | 0.561 | 0.563 | 0.557 |
| time constant of IOP and ION, held (ps) | 28.4 | 25.1 | 30.3 |
| loss at the common-source nets F (dB) | -0.66 | -0.51 | -0.73 |
| model gain (dB) | 7.80 | 9.43 | 5.92 |
| whole-mixer transient gain (dB) | 7.12 | 8.66 | 5.40 |
| model_gain_agreement, difference (dB) | 0.68 | 0.77 | 0.51 |
| DSB noise figure, model estimate (dB) | 12.45 | 12.22 | 12.71 |
| untrimmed offset sigma of the draws (mV) | 2.63 | 2.82 | 2.37 |
| worst trimmed offset of the draws (mV) | -0.52 | 0.57 | 0.47 |
| IIP2 after trim, worst and median draw (dBm) | 67.1, 86.8 | 66.6, 87.2 | 67.3, 85.5 |

At tt the model's untrimmed sigma of 2.63 mV is 0.873 of the 3.01 mV that `make trim-all`
recorded over the 30 transistor samples (results/trim_all.csv), and the bench prints that ratio
as model.sigma_ratio. The model leaves out the DAC's own mismatch, the LO's self-mixing and
the products of gm and switch offsets, which is the likely rest.

The IIP2 was checked once against the transistors, outside CI, by `make im2`
(`signoff sim im2/lemixtrim_im2.toml im2 --corner tt --out build/im2`, 16 min 33 s on the
commit that added the model, beside the release run). The bench
places a 22 kohm res_high_po from VDD to OUTP, which lowers the OUTP load by 4.49 % as read
from the load drops, trims the extracted mixer with the search (code 52), and applies two tones
of 40 mV peak differential at the pins, at the LO plus 10 and 12 MHz, with 550 ns of settling
and a 500 ns window. The gain is 0.20 dB compressed at that level against 4 mV.

| Two-tone run at tt | IIP2 (dBm) |
|---|---|
| transistors, OUTP load lowered by 4.49 % | 62.8 |
| transistors, the part that the imbalance adds (complex difference of the two runs) | 62.2 |
| transistors, no imbalance (trimmed at code 31) | 69.2 |
| model, the same imbalance and no other mismatch | 71.8 |

The model's load term is 9.6 dB optimistic. Its common-mode a2 comes from a DC sweep of the
held core, which sees none of the RF-rate currents at the tails' and the quad's common-source
nets. The drawn core also has an IM2 of its own, at 69.2 dBm with no imbalance, which a draw
with no mismatch reports as unbounded. The worst of the model's draws, 66.7 dBm, can therefore
stand about 10 dB high, which still leaves the stretch limit of 40 dBm with margin. The run
also showed that the output common mode settles by about 1.6 mV with a time constant near
130 ns after the LO starts. Through a load mismatch of one sigma (0.34 %) that leaves about
5 uV in the trim's window, which is left as it is.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF, AC-coupled inside the macro, source at 0 V DC |
| LOP, LON | input | LO, 0.6 V peak differential, AC-coupled inside the macro |
| OUTP, OUTN | output | baseband, for a load of 0.5 pF each |
| VCMO | output | resistive midpoint of the outputs |
| IREF | input | sinks the 10 uA reference into a diode-connected NMOS |
| TRIM5 to TRIM0 | input | static CMOS trim code, 0 or VDD |
| CLK | input | comparator strobe, one pulse a decision from the controller; low in normal use |
| CEN | input | comparator enable, high for an on-chip trim; low in normal use |
| SWAP | input | exchanges the comparator's inputs for the second pass |
| COMP | output | comparator decision, held until the next strobe, low while CEN is low |

A bit at 1 steers its DAC current into OUTP and lowers V(OUTP). Codes 0 to 63 span about
+31.5 mV to -31.5 mV of differential offset in 1 mV steps. Production trim measures
V(OUTP) - V(OUTN) with the LO running and the RF port quiet, and sets the code by successive
approximation from the MSB, then keeps the better of the final code and its upper neighbour.

## Blocks

Each block is one hand-written SPICE subcircuit under netlist/. Each drawn block's schematic
holds every device as its layout draws it, fingers, dummies and resistor segments included, and
no wire loads.

| Subcircuit | Contents |
|---|---|
| lemixtrim_gm | RF pair 64 um / 0.15 um in 3.2 um fingers, Rdeg of four 2.85 um segments, split tails of forty 7 um / 2 um fingers, dummies; SP and SN are ports so that benches can probe them on the extracted core |
| lemixtrim_quad | four switches 36 um / 0.15 um in 9 um fingers, dummies |
| lemixtrim_load | two 2.85 um x 18 um res_high_po segments per side, two dummy segments, Rcm of about 65 kohm each in four segments |
| lemixtrim_bias | tail reference diode (one tail finger) between the two feed fingers, PMOS mirror of w/l 128 at l = 2 um with four dummies, replica stack, NDAC diode, 2 pF coupling MIMs with their top plates on the gates, and 10 kohm Rb |
| lemixtrim_dac | six binary-weighted sinks of 7 um / 4 um units, a spare unit and 44 dummy units, steering pairs and local inverters |
| lemixtrim_comp | trim comparator: a PMOS cross switch (low-Vt, 1.5 um / 0.35 um), a cascoded NMOS preamp (pair 7.6 um / 0.25 um, 40 uA tail from a four-finger leg on PD switched at its drain, 34 kohm loads), a low-pass of 0.18 pF a side (9.4 um MIMs), a StrongARM latch, an SR latch cleared by CEN and an output inverter |
| lemixtrim_core | gm, quad and loads |
| lemixtrim | core, bias, DAC and comparator; it includes their four files, so that LVS of the drawn macro compares against the whole |

The trim controller lemixtrim_sar is synthesisable SystemVerilog (rtl/lemixtrim_sar.sv), placed
and routed by the kit's stock OpenROAD flow on sky130hd (flow/) beside the macro.

## Trim DAC

From the DAC's own bench on its extraction (`make dac`, which runs bench/dac.sp through
`signoff sim signoff/lemixtrim.toml dac` at each corner), with the outputs on the mixer's loads
and a stand-in for the core's current. The sink margins are read from node voltages of the
labelled tail nets less the Vdsat of the bench's own unit diode, because an extracted device
has no name to probe. The loads follow the corner's resistors, so the step is
largest at ss.

| Figure | tt | ss | ff |
|---|---|---|---|
| step (mV per code) | 1.029 | 1.094 | 0.934 |
| span, code 0 to 63 (mV) | 64.8 | 68.9 | 58.9 |
| largest DNL (LSB) | 0.044 | 0.097 | 0.029 |
| total current (uA) | 29.6 | 28.5 | 30.4 |
| smallest sink margin (mV) | 837 | 575 | 1084 |

Over 40 mismatch samples at tt on the extraction (`signoff sim signoff/dac.toml dac --corner tt
--samples 40`) the DAC stays monotonic, its largest DNL in any sample is 0.28 LSB, and the carry
DNL has a sigma of 0.12 LSB.

## On-chip trim

The macro can trim itself wherever the radio runs, at its own supply and temperature, as a second
way beside the production search. The trim controller lemixtrim_sar (rtl/lemixtrim_sar.sv) sits
beside the macro as sky130hd cells, drives TRIM5 to TRIM0, SWAP, CEN and the comparator's strobe
CLK, and reads COMP. With auto low it passes its trim_pins to the DAC unchanged, so the static
code works with no clock.

| Controller port | Direction | Function |
|---|---|---|
| clk | input | up to 50 MHz |
| rst_n | input | asynchronous reset, active low: idle, code register at midscale |
| start | input | begins a calibration on a rising clk edge while idle and auto is high; ignored while busy |
| auto | input | high: the calibration's code; low: code follows trim_pins |
| trim_pins[5:0] | input | the static code |
| comp | input | the comparator's decision |
| code[5:0] | output | to TRIM5..TRIM0 |
| swap, cen, strobe | output | to SWAP, CEN and CLK |
| done | output | high from the final code until the next start |

A start runs two successive-approximation passes of six decisions, three clocks each. On the
edge that sees start (E0) the code goes to midscale and CEN rises, and an idle decision period
lets the comparator's preamp settle. Pass A sets its trial codes on edges 3, 6 ... 18; each
strobe comes 2.5 clocks after its code and COMP is registered on the next trial's edge. It ends
at cA, the largest code at which V(OUTP) - V(OUTN) plus the comparator's own offset is still
positive. On edge 21 SWAP rises and the code returns to midscale for another idle period, and
pass B, with the inputs exchanged and its decision inverted, ends at cB, where the offset enters
with the other sign. On edge 42 the code becomes (cA + cB + 1) >> 1, CEN and SWAP fall and done
rises: 43 clocks, 0.86 us at 50 MHz. The comparator's static offset cancels, and the code lies
within one LSB of the null.

The comparator (netlist/lemixtrim_comp.spice, drawn by layout/comp.py) reads OUTP and OUTN
through a PMOS cross switch into a cascoded NMOS preamp with a gain of 10 to 13, low-passes the
preamp's outputs at 5.9 to 8.9 ns, and decides in a StrongARM latch whose SR latch holds COMP
until the next strobe. Its 40 uA tail comes from a leg of its own on the bias block's mirror gate
PD, switched at its drain, so the DAC's NDAC node never sees it. From `signoff run
signoff/autotrim.toml` in the clean-clone CI run of commit ad43738 (2026-12-27; the same figures
in the run of its records commit 90590f3), on the whole macro as Magic extracts it, the comparator drawn (its mismatch set of 5 samples runs at tt):

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| own offset, 5 samples at tt (mV) | -9.51 to 5.81 | | | within 15 |
| offset sigma, 5 samples at tt (mV) | 6.39 | | | 3.75, on signoff/pending |
| offset left after the exchange, 5 samples at tt (uV) | 0 in each | | | 100 |
| decision delay at 0.5 mV past the trip point (ns) | 1.21 | 2.22 | 0.86 | 5 at ss |
| supply current, CEN high / low (uA) | 45.8 / 0.020 | 41.3 / 0.014 | 49.5 / 0.445 | 60 / leakage |
| input capacitance, larger pin (fF) | 19.1 | 19.2 | 19.3 | 20 |
| kickback at the inputs through 1.1 kohm (uV) | 1.07 | 0.88 | 1.58 | 500 |
| preamp gain | 12.0 | 13.2 | 10.6 | 10 |
| low-pass time constant (ns) | 7.40 | 8.93 | 5.93 |  |
| settling at the strobe, 16 LSB step / 32 LSB jump (LSB) | 0.009 / 0.0036 | 0.048 / 0.0028 | 0.041 / 0.0055 | 0.1 at ss |
| output step at the first decision after CEN rises (LSB) | 0.0014 | 0.0015 | 0.0007 | 0.05 |
| output step 15 to 25 ns after CEN falls (LSB) | 0.069 | 0.097 | 0.050 | printed |
| LO ripple at the latch, input-referred (uV) | 4.98 | 3.00 | 6.80 | 50 |
| noise at a decision (uV rms) | 161 | 146 | 177 | 150, on signoff/pending |
| of which the running mixer's (uV) | 104 | 97 | 105 |  |
| the cross switch's (uV) | 60 | 58 | 65 |  |
| the preamp's (uV) | 106 | 91 | 124 |  |
| the low-pass's kT/C (uV) | 16 | 12 | 21 |  |

The noise is an estimate: the comparator's shares come from .noise with the latch reset, from
1 MHz (slower noise holds through both passes and cancels with the offset) to 10 GHz, referred by
the preamp's gain; the mixer's share is the noise bench's own output noise through the
comparator's transfer from a 1.1 kohm, 0.5 pF source. The comparator misses the noise budget at
tt and ff, because its input pair is held to the 20 fF load budget and its low-pass to the
settling at ss (doc/failures.md). Drawn, its offset spread over the 5 samples is 6.39 mV against
3.97 mV on its schematic, for a cause not yet found; every sample stays inside the 15 mV that the
DAC's span leaves it, and the exchange cancels it.

The whole loop runs in ngspice: the whole extracted macro with the controller's RTL in d_cosim
under Icarus, kit sky130hd buffers at transistor level between the bridges and the pins with
estimated wire loads, a 50 MHz clock through 50 ohm, the LO running, the RF quiet and 0.5 pF on
each output. CI runs two fixed-seed mismatch samples a corner (signoff takes no fewer than two
for a row over samples), at the corner's own supply and temperature, from the same run:

| Corner | Sample | cA | cB | Final code | Offset after trim (mV) |
|---|---|---|---|---|---|
| tt | 1 | 25 | 29 | 27 | 0.655 |
| tt | 2 | 28 | 28 | 28 | 0.538 |
| ss | 1 | 25 | 29 | 27 | 0.390 |
| ss | 2 | 28 | 28 | 28 | 0.365 |
| ff | 1 | 25 | 30 | 28 | -0.038 |
| ff | 2 | 28 | 28 | 28 | 0.635 |

Every run took 43 clocks. The model runs the same two-pass search on its 1000 offset draws, with
the comparator's offset drawn at its budget (15 mV at 4 sigma), its decision noise (the model's
own output noise over the low-pass's bandwidth with the comparator's 140 uV, 169 to 177 uV in
all) and the settling lag at the strobe: worst residual 1.24, 1.19 and 1.16 mV at tt, ss and ff,
median 0.31, 0.33 and 0.28 mV (`signoff run signoff/lemixtrim.toml` in the CI run of that commit).

`make autotrim-all` ran the loop on 30 mismatch samples at tt (signoff's seeds 1 to 30, four at
a time beside a full `make check`, 2026-12-26, 75 min) and recorded each in
results/autotrim_all.csv: every run took 43 clocks and ended with a result, the worst offset after
trim is 0.722 mV and the median 0.201 mV, against 0.414 mV worst for the production search on the
same seeds (the row offset_trimmed of that `make check`). The on-chip code lands within one LSB
of the null, where the production search keeps the nearer of two codes.

The controller's checks run in the same configuration. Its self-checking bench
(rtl/lemixtrim_sar_tb.sv) puts it around a model of the loop (offset, the comparator's offset of
either sign up to 15 mV, 0.15 mV of decision noise, a settling lag of 1 to 3 %, the DAC's step
and a carry DNL of 0.27 LSB) and ran 427 cases with no failure, each final code within 2.52 LSB
of the model's null (one LSB of rounding, the DNL's spread, the lag on a 16 LSB step and four
sigma of noise), with every strobe and code edge timed, 43 clocks, done, the manual mode, resets
in mid-calibration, starts while busy and offsets past the DAC's range. The reset test found no
unknown output. The stock OpenROAD flow (sky130hd, 20 ns clock, a 5 % derate, slow
ss_n40C_1v60 and fast ff_n40C_1v95 Liberty) routes it with no DRC violation and setup and hold
slack of 1.35 and 0.31 ns at the slow corner and 3.19 and 0.10 ns at the fast one.

## Use

A fresh machine of this project's kind has ngspice 45, Magic, netgen, KLayout, the sky130A kit
under $PDK_ROOT and the signoff command. One command runs the mixer and one runs every check.
Each installs the pinned Python packages of requirements.txt first (numpy, pytest, gdstk,
klayout and matplotlib), once, into the Python that runs it:

```
make sim CORNER=ss TEMP=-40
make check
```

Every target that simulates draws the blocks first, so both work on a fresh clone.
`make check` is the test command. It runs the tests, draws the blocks and holds every drawn
gate to the kit's poly.7 (`make source-drain`), then runs `signoff run` on signoff/autotrim.toml (started first, since its on-chip trims are the longest
runs), signoff/lemixtrim.toml and the blocks' own configurations side by side,
regenerates the datasheet's text and compares it with the committed one, and prints
signoff/pending. CI runs it through `bash .ci/run`, which installs what it uses first.

| Command | What it runs |
|---|---|
| `make sim CORNER=ss TEMP=-40` | the mixer bench at one configured corner, and optionally another temperature |
| `make op CORNER=tt` | the operating point and the saturation margins at one corner |
| `make trim SEED=7` | the production trim on mismatch sample 7 of the row offset_trimmed |
| `make trim-all` | the trim on all 30 samples, written to results/trim_all.csv |
| `make drift CORNER=ff` | the drift bench at one corner |
| `make noise CORNER=tt` | the noise estimate at one corner |
| `make model CORNER=ss` | the model bench at one corner: block runs, the model and the whole-mixer transient |
| `make dac` | the DAC block's own bench at tt, ss and ff, and at 40 mismatch samples |
| `make gds` | the gdstk scripts alone, writing the four blocks (build/lemixtrim_core.gds, _bias, _dac and _comp), the whole macro build/lemixtrim.gds and its abstract build/lemixtrim.lef |
| `make lef` | the abstract build/lemixtrim.lef, written by Magic from build/lemixtrim.gds |
| `make source-drain` | the kit's poly.7 in KLayout on the four blocks and the macro, with the reports in build/source-drain |
| `make layout` | the layouts and `signoff run` on every configuration of kind analog (DRC, LVS, extraction, each block's bench) |
| `make layout-png` | doc/layout_macro.png and the four blocks' pictures (doc/layout_core.png, _bias, _dac and _comp) from the GDS, each under 150 KB |
| `make crossings` | the mixer, op and DAC benches at the corner crossings |
| `make schematic` | every bench of signoff/lemixtrim.toml on the blocks' schematics, into build/schematic, and the record results/schematic.csv written from it, outside CI |
| `make noise-check` | the injected-noise check of the noise method, outside CI (`signoff run noisecheck/lemixtrim_noisecheck.toml`) |
| `make datasheet` | doc/datasheet.md and its plots from the last runs' reports; a report, record, abstract or picture that it reads is made first where it is missing |
| `make datasheet-check` | the datasheet's text regenerated into build/ and compared with doc/datasheet.md |
| `make im2` | the two-tone IM2 run of the extracted mixer with a known load imbalance, outside CI |
| `make autotrim CORNER=ss` | one on-chip trim at one corner, both fixed-seed samples of signoff/autotrim.toml |
| `make autotrim-all` | 30 on-chip trims at tt, written to results/autotrim_all.csv with every failure, outside CI |
| `make sar` | the controller's self-checking bench and its reset test in Icarus |
| `make sar-flow` | the controller through the stock OpenROAD flow, with DRC and slack at the slow and fast corners |
| `make check` | the test command |

Each bench was timed at tt, one run alone, before the bias block's and the DAC's layout keys
were set (`signoff sim CONFIG BENCH --corner tt`, one sample for trim and drift, the seven
benches side by side on the 8-core machine), with no block, either block and both extracted
besides the core:

| Bench | Core only (s) | Core and DAC (s) | Core and bias (s) | All three (s) |
|---|---|---|---|---|
| mixer | 40 | 46 | 59 | 72 |
| trim, one sample | 35 | 39 | 58 | 62 |
| drift, one sample | 56 | 63 | 99 | 106 |
| op | 10 | 11 | 15 | 18 |
| dac | 1.3 | 2.5 | 1.2 | 2.4 |
| model | 171 | 234 | 330 | 365 |
| noise | 7.3 | 10 | 16 | 20 |

The bias block costs most, because its 114 fingers include the 80 of the PMOS mirror, and the
model and the noise bench each simulate two or three copies of the macro. The model and drift
benches carry their own time limits (`minutes`) in signoff/lemixtrim.toml. The DAC-crossed fault
now reruns one op run a corner instead of the 30 trim samples.

The model's figure in the table is from a block deck that held both the opened macro and a
second macro driven from its pins, with the noise parts, so each of its LO sweeps solved about
1000 devices. The pin-driven macro and the noise parts now run in a deck of their own beside the
sweeps (lemixtrim/model_bench.py, `pins_deck`), and the model bench with all three blocks
extracted took 162 s at tt, 175 s at ss and 164 s at ff (`signoff sim signoff/lemixtrim.toml
model --corner C`, the three corners side by side), with the same figures to five digits as the
single deck.

`signoff run -v signoff/lemixtrim.toml` alone, with the single model deck, took 25 min 21 s on
the 8-core machine: 1231 s for its rows and 290 s for its three fault reruns, with 143 min of
CPU time. Its last long runs leave cores idle, so `make check` runs the blocks' configurations
and the schematic column beside it. With the model split, `.ci/run` on a clean clone of commit
0a72da3 with an empty HOME took 22 min 33 s on the 8-core machine (`make check` 1353 s), and
all four configurations ended in SIGNOFF PASS. The run of commit c1ba4ea took 21 min 16 s
(`make check` 1276 s), with the same verdicts and an empty signoff/pending.

The schematic column then left `make check` for `make schematic` and its committed record, and
the trim and drift transients went from a 5 ps to a 10 ps maximum step, which moved no offset by
more than 1.4 uV and no code (doc/ci_time.md). The noise bench now runs a transient of the mixer
deck and 24 held phases, 112 s a run at tt, and the model bench 186 s (`signoff sim
signoff/lemixtrim.toml noise --corner tt` and `model --corner tt` on the working tree of this
step on 2026-12-25, each beside other runs). `.ci/run` on a
clean clone of commit 67fdb1a with an empty HOME took 14 min 27 s on the 8-core machine
(`make check` 867 s; the rows of signoff/lemixtrim.toml 629 s and its faults 204 s), all four
configurations ended in SIGNOFF PASS, every fault was caught, and signoff/pending printed its one
row. doc/ci_time.md shares the 409 s out among the changes. After the review's mends, which
changed no figure, `.ci/run` on a clean clone of commit 7f23597 with an empty HOME took
13 min 8 s (`make check` 788 s), with the same verdicts, every fault caught and the datasheet's
text unchanged against its regenerated copy.

The on-chip trim added the comparator to every macro run and signoff/autotrim.toml beside the
macro's configuration. `.ci/run` on a clean clone of commit 6258db8 with an empty HOME was green
but took 34 min 39 s (`make check` 2079 s), because the on-chip runs took cores from the macro's
chain of rows and faults for the whole run (doc/failures.md). With the comparator's mismatch
set at tt in CI and the on-chip trim's configuration at a lower priority, `.ci/run` on a clean
clone of commit 2384f1d with an empty HOME took 24 min 2 s on the 8-core machine (`make check`
1442 s; the macro's rows 794 s and its faults 289 s, signoff/autotrim.toml 1407 s beside them).
signoff/core.toml, bias.toml, dac.toml and lemixtrim.toml ended in SIGNOFF PASS and
signoff/autotrim.toml in SIGNOFF OPEN with only its two pending rows failing, every fault was
caught, and the datasheet's text matched its regenerated copy. After a review's mend (one helper
for the corner's supply and the kit's cell library, commit a587970), `.ci/run` on a clean clone
took 25 min 24 s with the same verdicts and every fault caught, but its datasheet check failed:
the mend changed lemixtrim/command.py, one of the schematic record's sources, and the datasheet
lists those that changed. The datasheet was regenerated in commit 653d466, and `make
datasheet-check pending` on that clone's build, pulled to 653d466, then matched; `.ci/run` was
not run again whole on 653d466.

With the whole macro drawn, every run simulates its flat extraction, about a fifth larger than
the blocks' own extractions together, so each bench run at tt takes 13 to 30 % longer (the table
in doc/ci_time.md). `.ci/run` on a clean clone of commit d5f5a8b with an empty HOME took 30 min
30 s with every configuration ending as it should. The trim and drift
transients then went from a 10 ps to a 20 ps maximum step, which changed no code and moved no
offset by more than 8.9 uV on 12 runs and takes about a third off each of their 63 runs in CI
(doc/ci_time.md). `.ci/run` on a clean clone of commit ea112d9 with an empty HOME then
took 29 min 40 s (1780 s) on the 8-core machine: signoff/core.toml, bias.toml, dac.toml,
comp.toml, macro.toml and lemixtrim.toml ended in SIGNOFF PASS (lemixtrim.toml after 21 min 46 s),
signoff/autotrim.toml in SIGNOFF OPEN with only its two pending rows failing, and every fault was
caught. Its datasheet check failed because the committed datasheet predated that run; the
datasheet was regenerated from that run's reports in the commit that follows it. `.ci/run` on a clean
clone of that commit, f464111, was green with the same verdicts and the datasheet matching its
regenerated copy, but took 37 min 23 s (2243 s): the same work ran about a quarter slower on the
machine that hour (signoff/lemixtrim.toml done at 27 min 22 s against 21 min 46 s), so the
30-minute aim is met by one run and missed by the other.
`.ci/run` on a clean clone of commit 5236657 (the datasheet's sentence on what the abstract
declares; no circuit, layout or bench changed), with ../shared beside it and an empty HOME, was
green in 42 min 5 s (`make check` 2525 s) on the 8-core machine, with the same verdicts, faults
and figures, the lock check passing and the datasheet matching; signoff/lemixtrim.toml was done at
31 min 25 s. It missed the 30-minute aim by 12 min; no run was repeated to separate the machine's
speed from the work, and the CPU savings named in doc/ci_time.md were not made.
`.ci/run` on a clean clone of commit 4fa3e3a (the comparator's switch ends drawn in full and
`make source-drain`) failed after 55 min: every other configuration ended as it should and every
fault was caught, but signoff/autotrim.toml ended in SIGNOFF FAIL, because its six on-chip trims
and two of the comparator's samples ran past their time-outs while they waited at nice 10 for the
macro's rows, which took 44 min (doc/failures.md). signoff/autotrim.toml now sets patience = 2.
Run alone on that clone's build it took 30 min 4 s and ended in SIGNOFF OPEN with only its two
pending rows failing, and the datasheet was regenerated from those reports. `.ci/run` on a clean
clone of the commit that did so, ad43738, with ../shared beside it and an empty HOME, was green in
51 min 12 s (`make check` 3072 s): every configuration ended as before, signoff/autotrim.toml in
SIGNOFF OPEN after 2997 s of rows, every fault was caught, `make source-drain` found no marker,
the lock check passed and the datasheet matched its regenerated copy. The run of the commit that
records it, 90590f3, was green in 49 min 17 s (`make check` 2957 s) with the same verdicts, faults
and figures. Both miss the 30-minute aim by about 20 min.

Tools: ngspice (with its Icarus co-simulation library), signoff, Magic, netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD and the stock OpenROAD flow at $FLOW_HOME, GNU make, patch, and
Python 3. signoff is the project's sign-off. Its last line is the verdict, and only SIGNOFF
PASS is signed off. `signoff run` ends in SIGNOFF PASS on signoff/core.toml, signoff/bias.toml,
signoff/dac.toml, signoff/comp.toml, signoff/macro.toml and signoff/lemixtrim.toml, and in SIGNOFF OPEN on signoff/autotrim.toml,
whose only failing rows are the two on signoff/pending: the comparator's decision noise and its
offset spread (section On-chip trim). signoff/pending also holds the row of the injected-noise
check that `make noise-check` runs outside CI (section Noise figure), and a 'tool:' row for
signoff's DRC, which does not hold poly.7 on low-vt and high-vt fets, where `make source-drain`
stands in (section Layout).

## Faults

Seven deliberate faults are planted by signoff in a copy of the project, from six patches under
tests/faults/. In signoff/lemixtrim.toml, the DAC's outputs crossed at the top level, in
netlist/lemixtrim.spice and layout/macro.py alike and rebuilt by `make gds`, must fail the
project row trim_direction, the differential output at code 0 less that at code 63 with the LO
at rest (caught at -45.8 to -43.5 mV). A tail reference diode drawn with 40 fingers like a tail, in
both layout/bias.py and the bias block's netlist and rebuilt by `make gds`, must fail the typical
conversion gain on the extraction (caught at -31.3 dB), and the same patch in a second entry
must fail the project row on the model's own predicted gain (caught at -25.6 to -21.3 dB over the
corners), so the model follows the transistors rather than a constant. The wider reference row
grows out of the bias block's RF edge, and the macro places that block by its RF pins' plate, so
the faulted macro still matches its netlist and the extraction carries the slip. In
signoff/core.toml, one met3 riser of SP drawn with its lower via on the tails' SN bar must fail
LVS, and in signoff/macro.toml the VCMO riser dropped onto the core's OUTN bar must fail LVS. In
signoff/comp.toml, the cross switch's end diffusions cut back to a 0.15 um strip along the gate
must make `make source-drain` fail with both of the comparator's poly.7 markers. In
signoff/autotrim.toml, the controller's pass B taking the comparator's decision without
inverting it must fail the row on the controller bench's failures (caught with 2933 failures).
The figures are those of the faults checks of the last `signoff run` of each configuration.

## Documents

doc/design_review.rst holds the review findings and the test or run that covers each.
doc/failures.md holds the design failures met so far, with their causes and fixes.
doc/crossings.md holds the corner crossings, run on the three extractions. doc/ci_time.md
holds the clean-clone CI times and what each saving took off them. doc/datasheet.md is the datasheet, written by
`make datasheet` with its plots doc/gain.png, doc/offset.png and doc/drift.png.
