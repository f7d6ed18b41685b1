# lemixtrim

lemixtrim is a trimmed double-balanced NMOS Gilbert-cell downconversion mixer for the zero-IF
receiver of a 2.4 GHz radio, built as a SKY130 hard macro on 1.8 V devices. A
resistor-degenerated NMOS pair with split tails turns the differential RF voltage into current, an
NMOS quad commutates it at the LO rate, and res_high_po loads turn the baseband current back into
voltage. A 6-bit current-steering DAC sinks a differential current from the loads to cancel the
output DC offset, and a production search sets its code through static pins. The main figure is
the output DC offset after trim, within 2 mV. The core is drawn and every row is judged on its
extraction, while the bias block and the DAC stay schematic.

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
   IREF 10 uA ──► bias: NBIAS (tails), NDAC (DAC), VCMRF and VCMLO through Rb
```

## Results

Extracted figures come from `signoff run signoff/lemixtrim.toml`, which simulates the core as
Magic extracts it from the drawn layout (capacitance only) with the bias block and the DAC as
schematic, and with estimated wire loads between the blocks. Schematic figures come from
`signoff sim signoff/lemixtrim.toml mixer op trim drift noise dac --schematic`, which simulates
the core's schematic as LVS compares it, without wire loads. Both runs use the kit's models with
junction areas (tt: 1.8 V, 27 C; ss: 1.62 V, -40 C, high resistors and capacitors; ff: 1.98 V,
85 C, low resistors and capacitors). The first run's table marks its rows "met on the
schematic", as two of its three cells are schematic. Its notes name only lemixtrim_bias and
lemixtrim_dac as simulated with no layout, and the core in it is the extraction.

| Figure | Specification | tt sch. | tt extr. | ss sch. | ss extr. | ff sch. | ff extr. | Status |
|---|---|---|---|---|---|---|---|---|
| Conversion gain at 10 MHz IF (dB) | at least 6 (tt), 4 (every corner) | 7.85 | 7.15 | 9.35 | 8.69 | 6.18 | 5.43 | met, extracted |
| Baseband -3 dB bandwidth (MHz) | at least 40 | 265 | 244 | 234 | 218 | 312 | 284 | met, extracted |
| Supply power (mW) | at most 3 (tt) | 1.55 | 1.55 | 1.40 | 1.39 | 1.70 | 1.71 | met, extracted |
| Trimmed offset, worst of 30 samples (mV) | within 2 | 0.46 | 0.45 | | | | | met, extracted |
| Trimmed drift over supply and temperature, worst of 10 samples (mV) | within 8 | 0.48 | 0.53 | 0.55 | 0.55 | 0.41 | 0.47 | met, extracted |
| DSB noise figure, estimate from .noise (dB) | at most 14 (stretch) | 11.8 | 12.0 | 11.7 | 11.9 | 12.0 | 12.2 | met, extracted, estimate |
| Smallest saturation margin of the core over the LO cycle (V, project row) | at least 0.05 | 0.161 | 0.161 | 0.199 | 0.201 | 0.109 | 0.112 | met, extracted |
| Smallest saturation margin of the core at the drift points, 10 samples (V, project row) | at least 0.05 | 0.135 | 0.124 | 0.121 | 0.131 | 0.087 | 0.080 | met, extracted |
| Smallest saturation margin of the bias block (V, project row) | at least 0.05 | 0.378 | 0.377 | 0.111 | 0.110 | 0.421 | 0.421 | met |
| Smallest saturation margin of the bias block at the drift points, 10 samples (V, project row) | at least 0.05 | 0.171 | 0.178 | 0.067 | 0.073 | 0.294 | 0.299 | met |
| Replica current (uA, project row) | 18.8 to 20.8 | 19.84 | 19.84 | 19.01 | 19.01 | 20.33 | 20.33 | met |
| Replica current at the drift points, nominal devices (uA, project rows) | 18.8 to 20.8 | 19.15 to 20.33 | 19.15 to 20.33 | 19.01 to 20.30 | 19.02 to 20.30 | 19.22 to 20.37 | 19.23 to 20.37 | met |
| Model gain agreement | within 1 dB | | | | | | | model not built, on signoff/pending |
| IIP2 after trim, model | at least +40 dBm (stretch) | | | | | | | model not built, on signoff/pending |

Extraction costs 0.7 dB of gain at every corner. Most of it is the capacitance on IOP and ION,
about 42 fF each in the extraction against the 12 fF that the first cut estimated, which shunts
RF current at 2.4 GHz before the quad.

`make trim-all` on the extracted core gives an untrimmed offset with a sigma of 3.01 mV and a
worst sample of -7.11 mV, so the +/-31.5 mV span of the DAC covers 10.5 sigma, and the worst
trimmed sample is 0.45 mV (results/trim_all.csv). The nominal extracted core has -0.79 mV of
untrimmed offset at tt against -0.49 mV for its schematic. With R_lo at 26 um, a run of the
drift bench over its 10 mismatch samples put the replica current between 18.05 and 20.92 uA,
because the mirrors' own mismatch adds to the supply and temperature drift, so its rows judge
nominal devices.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The noise bench runs .noise at 10 MHz and at 100 MHz with the quad
held at VCMLO plus and minus 0.3 V and the gm gates driven through 50 ohm, and splits the output
noise into its white and flicker parts from those two frequencies, referred through the held
gain at each. It takes the loss of the input network from an AC run at 2.41 GHz, adds the
switching pairs' noise (16kT gamma I/(pi A) per pair) and both sidebands of the source, and
leaves out every flicker term. In the running mixer the quad moves the transconductor's and the
tails' flicker to the LO. The switches' own flicker at the IF, and the DAC's, are not estimated.
With all flicker kept, as the held run sees it, the figure would be 16.7 to 17.7 dB.

The corner crossings that the ranges allow are recorded in doc/crossings.md.

## Layout

The core (transconductor with its split tails and degeneration, switching quad and loads) is
drawn by layout/core.py with gdstk as one flat cell of 103.1 um x 77.5 um (7,992 um2), in four
rows stacked from VSS up to VDD and mirrored about one vertical axis. `make gds` writes it to
build/lemixtrim_core.gds, and `make layout` draws it and runs `signoff run signoff/core.toml`,
which passes DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen) and the
simulation of the extracted core: SIGNOFF PASS. Magic extracts 148 MOSFET fingers (12 of them
dummies), 18 resistor segments and 379 fF of wiring capacitance, which the per-net table below
sums from the extracted netlist of that run (build/signoff/core/netlists/lemixtrim_core.spice).

![Core layout](doc/layout.png)

| Row, bottom up | Contents | Matching |
|---|---|---|
| tails (101.9 x 16.8 um) | M3 and M4, 40 fingers of 7 um x 2 um each, in two sub-rows of pairs that share a drain | pairs ABBA in the lower sub-row and BAAB in the upper one, one dummy finger at each end of each |
| gm pair (47.8 x 9.5 um) | M1 and M2, 20 fingers of 3.2 um x 0.15 um each, in units that share a drain, and the four Rdeg segments on the axis | units ABBA, mirrored about the axis with P and N exchanged, dummies at the ends |
| quad (9.2 x 26.7 um) | M5 to M8, 4 fingers of 9 um each, in two-finger units | cross-coupled 2 x 2, so each LO phase and each pair has its centroid on the axis; every LO bar crosses two OUTP and two OUTN columns at right angles |
| loads (27.7 x 24.3 um) | RLP and RLN, two 2.85 um x 18 um segments each, and the Rcm snakes of four 0.35 um x 15.3 um segments | segments A B B A between dummy segments, Rcm flanking |

A p-tap ring on VSS surrounds the three NMOS rows, stepped in from the width of the tails to that
of the gm pair, and the tails' top strip separates them from the gm pair. Nets pass from row to
row on met3 risers. The core's own bench (`signoff sim signoff/core.toml core`, gates driven
through 50 ohm from the bias block's common modes, NBIAS from a bench diode) gives 7.76, 9.22
and 6.12 dB on the extraction at tt, ss and ff (`signoff run signoff/core.toml`), against a
project row of at least 4 dB.

| Net | Extracted capacitance to VSS (fF) | All wiring capacitance (fF) |
|---|---|---|
| IOP, ION | 5.7, 5.4 | 42.2, 41.5 |
| OUTP, OUTN | 3.0, 3.0 | 28.8, 26.0 |
| GRFP, GRFN | 6.8, 6.9 | 29.4, 29.9 |
| GLOP, GLON | 4.7, 4.7 | 9.9, 9.4 |
| SP, SN | 22.2, 26.5 | 101.8, 105.0 |

## Operating point

Extracted core at midscale, from the op bench of `signoff run signoff/lemixtrim.toml` (an
ngspice `op` of the whole macro followed by a transient over the LO cycle), which
`make op CORNER=tt` runs alone at one corner.

| Quantity | tt | ss | ff |
|---|---|---|---|
| tail current, each side | 0.385 mA | 0.383 mA | 0.384 mA |
| gm of each RF device | 6.08 mS | 6.73 mS | 5.49 mS |
| output DC | 1.36 V | 1.14 V | 1.59 V |
| gm source (tail Vds) | 0.30 V | 0.31 V | 0.27 V |
| VCMRF | 1.11 V | 1.20 V | 1.01 V |
| VCMLO | 1.34 V | 1.44 V | 1.23 V |
| replica current | 19.8 uA | 19.0 uA | 20.3 uA |
| DAC unit | 0.457 uA | 0.443 uA | 0.467 uA |
| supply current | 0.861 mA | 0.853 mA | 0.861 mA |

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

A bit at 1 steers its DAC current into OUTP and lowers V(OUTP). Codes 0 to 63 span about
+31.5 mV to -31.5 mV of differential offset in 1 mV steps. Production trim measures
V(OUTP) - V(OUTN) with the LO running and the RF port quiet, and sets the code by successive
approximation from the MSB, then keeps the better of the final code and its upper neighbour.

## Blocks

Each block is one hand-written SPICE subcircuit under netlist/. The drawn core's schematic holds
every device as the layout draws it, dummies and resistor segments included, and no wire loads.

| Subcircuit | Contents |
|---|---|
| lemixtrim_gm | RF pair 64 um / 0.15 um in 3.2 um fingers, Rdeg of four 2.85 um segments, split tails of forty 7 um / 2 um fingers, dummies; SP and SN are ports so that benches can probe them on the extracted core |
| lemixtrim_quad | four switches 36 um / 0.15 um in 9 um fingers, dummies |
| lemixtrim_load | two 2.85 um x 18 um res_high_po segments per side, two dummy segments, Rcm of about 65 kohm each in four segments |
| lemixtrim_bias | tail reference diode (one tail finger), PMOS mirror of w/l 128 at l = 2 um, replica stack, NDAC diode, 2 pF coupling MIMs and 10 kohm Rb |
| lemixtrim_dac | six binary-weighted sinks of 7 um / 4 um units, steering pairs and local inverters |
| lemixtrim_core | gm, quad and loads, the drawn part |
| lemixtrim | core, bias and DAC, with estimated wire loads between them |

## Trim DAC

From the DAC's own bench (`make dac`, which runs bench/dac.sp through
`signoff sim signoff/lemixtrim.toml dac` at each corner), with the outputs on the mixer's loads
and a stand-in for the core's current. The loads follow the corner's resistors, so the step is
largest at ss.

| Figure | tt | ss | ff |
|---|---|---|---|
| step (mV per code) | 1.029 | 1.108 | 0.926 |
| span, code 0 to 63 (mV) | 64.8 | 69.8 | 58.3 |
| largest DNL (LSB) | 0.044 | 0.157 | 0.037 |
| total current (uA) | 29.6 | 28.9 | 30.1 |
| smallest sink margin (mV) | 837 | 575 | 1084 |

Over 40 mismatch samples at tt (`--samples 40`) the DAC stays monotonic, and the carry DNL has a
sigma of 0.12 LSB and a worst of 0.31 LSB.

## Use

A fresh machine of this project's kind has ngspice 45, Magic, netgen, KLayout, the sky130A kit
under $PDK_ROOT and the signoff command. One command runs the mixer and one runs every check.
Each installs the pinned Python packages of requirements.txt first (numpy, pytest, gdstk and
klayout), once, into the Python that runs it:

```
make sim CORNER=ss TEMP=-40
make check
```

`make check` is the test command. It runs the tests, draws the core, runs `signoff run` on every
configuration in signoff/, and prints signoff/pending. CI runs it through `bash .ci/run`, which
installs what it uses first.

| Command | What it runs |
|---|---|
| `make sim CORNER=ss TEMP=-40` | the mixer bench at one configured corner, and optionally another temperature |
| `make op CORNER=tt` | the operating point and the saturation margins at one corner |
| `make trim SEED=7` | the production trim on mismatch sample 7 of the row offset_trimmed |
| `make trim-all` | the trim on all 30 samples, written to results/trim_all.csv |
| `make drift CORNER=ff` | the drift bench at one corner |
| `make noise CORNER=tt` | the noise estimate at one corner |
| `make dac` | the DAC block's own bench at tt, ss and ff, and at 40 mismatch samples |
| `make gds` | the gdstk script alone, writing build/lemixtrim_core.gds |
| `make layout` | the layout and `signoff run signoff/core.toml` (DRC, LVS, extraction, the core's bench) |
| `make layout-png` | doc/layout.png from the GDS |
| `make crossings` | the mixer, op and DAC benches at the corner crossings |
| `make check` | the test command |

On this project's 8-core machine, `bash .ci/run` on a clean clone with an empty HOME took
8 min 48 s, of which `make check` took 528 s: the tests about 14 s, signoff/core.toml with its
layout fault about 30 s, and signoff/lemixtrim.toml with its two fault reruns the rest. One trim
sample takes 21 s on the extracted core against 6.6 s on the schematic
(`signoff sim signoff/lemixtrim.toml trim --corner tt --samples 0`, with and without
`--schematic`).

Tools: ngspice, signoff, Magic, netgen, KLayout, GNU make, patch, and Python 3. signoff is the
project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off.
`signoff run signoff/core.toml` ends in SIGNOFF PASS. Until the model and the datasheet are
built, `signoff run signoff/lemixtrim.toml` ends in SIGNOFF OPEN, with every unbuilt item on
signoff/pending.

## Faults

Three deliberate faults are planted by signoff in a copy of the project, from patches under
tests/faults/. In signoff/lemixtrim.toml, crossing the DAC outputs at the top level must fail
the trimmed offset (caught at 34.8 mV), and a tail reference diode sized like a tail must fail
the typical conversion gain (caught at -31.4 dB). In signoff/core.toml, one met3 riser of SP
drawn with its lower via on the tails' SN bar, rebuilt by `make gds`, must fail LVS.

## Documents

doc/design_review.rst holds the review findings and the test or run that covers each.
doc/failures.md holds the design failures met so far, with their causes and fixes.
doc/crossings.md holds the corner crossings.
