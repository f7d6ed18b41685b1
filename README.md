# lemixtrim

lemixtrim is a trimmed double-balanced NMOS Gilbert-cell downconversion mixer for the zero-IF
receiver of a 2.4 GHz radio, built as a SKY130 hard macro on 1.8 V devices. A
resistor-degenerated NMOS pair with split tails turns the differential RF voltage into current, an
NMOS quad commutates it at the LO rate, and res_high_po loads turn the baseband current back into
voltage. A 6-bit current-steering DAC sinks a differential current from the loads to cancel the
output DC offset, and a production search sets its code through static pins. The main figure is
the output DC offset after trim, within 2 mV.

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

All figures are from transistor-level ngspice runs of the schematic netlists with the kit's
models, junction areas and estimated wire loads. No block is drawn yet, so no figure is
extracted. The run is `signoff run signoff/lemixtrim.toml` (tt: 1.8 V, 27 C; ss: 1.62 V, -40 C,
high resistors and capacitors; ff: 1.98 V, 85 C, low resistors and capacitors).

| Figure | Specification | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Conversion gain at 10 MHz IF | at least 6 dB (tt), 4 dB (every corner) | 7.67 dB | 9.17 dB | 5.95 dB | met, schematic |
| Baseband -3 dB bandwidth | at least 40 MHz | 255 MHz | 225 MHz | 301 MHz | met, schematic |
| Supply power | at most 3 mW (tt) | 1.55 mW | 1.39 mW | 1.70 mW | met, schematic |
| Trimmed offset, 30 samples | within 2 mV | 0.46 mV worst | | | met, schematic |
| Trimmed drift over supply and temperature, 10 samples a corner | within 8 mV | 0.68 mV | 0.70 mV | 0.57 mV | met, schematic |
| DSB noise figure, estimate from .noise | at most 14 dB (stretch) | 11.3 dB | 10.9 dB | 11.6 dB | met, schematic, estimate |
| Smallest saturation margin over the LO cycle (project row) | at least 50 mV | 155 mV | 164 mV | 109 mV | met, schematic |
| Smallest saturation margin at the drift points, 10 samples (project row) | at least 50 mV | 109 mV | 118 mV | 72 mV | met, schematic |
| Model gain agreement | within 1 dB | | | | model not built, on signoff/pending |
| IIP2 after trim, model | at least +40 dBm (stretch) | | | | model not built, on signoff/pending |

The untrimmed offset over the 30 samples has a sigma of 2.55 mV and a worst sample of -7.28 mV,
so the +/-31.5 mV span of the DAC covers 12 sigma (`make trim-all`, recorded in
results/trim_all.csv). The smallest saturation margins (Vds - Vdsat over the LO cycle) in the
mixer bench are 0.109 V (tail, ff), 0.277 V (gm pair, ss) and 0.207 V (quad, ss). Over the drift
points they are 0.072 V (tail, ff), 0.267 V (gm pair, ff) and 0.118 V (quad, ss). The corner
crossings that the ranges allow are recorded in doc/crossings.md.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The noise bench runs .noise at 10 MHz with the quad held at VCMLO plus
and minus 0.3 V and the gm gates driven through 50 ohm, takes the loss of the input network from
an AC run at 2.41 GHz, adds the switching pairs' noise (16kT gamma I/(pi A) per pair) and both
sidebands of the source, and leaves out the transconductor's flicker, which the quad moves to the
LO. With that flicker kept, as the held run sees it, the figure would be 16.8 to 17.8 dB.

## Operating point

Typical corner, midscale code, from an ngspice `op` on the deck that
`signoff sim signoff/lemixtrim.toml mixer --corner tt` writes, with its control block replaced
by the operating point and prints of these nodes and devices.

| Quantity | Value |
|---|---|
| tail current, each side | 0.386 mA |
| gm of each RF device | 5.8 mS |
| Rdeg | about 85 ohm |
| load, each side | about 1.1 kohm |
| output DC | 1.36 V |
| gm source (tail Vds) | 0.31 V |
| VCMRF | 1.09 V |
| VCMLO | 1.45 V |
| replica current | 19 uA |
| DAC unit | 0.47 uA |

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

Each block is one hand-written SPICE subcircuit under netlist/.

| Subcircuit | Contents |
|---|---|
| lemixtrim_gm | RF pair 64 um / 0.15 um, Rdeg of four 3 um segments, split tails of forty 7 um / 2 um fingers |
| lemixtrim_quad | four switches 36 um / 0.15 um |
| lemixtrim_load | two 3 um res_high_po segments per side, Rcm of about 60 kohm each |
| lemixtrim_bias | tail reference diode (one tail finger), PMOS mirror, replica stack, NDAC diode, 2 pF coupling MIMs and 10 kohm Rb |
| lemixtrim_dac | six binary-weighted sinks of 7 um / 4 um units, steering pairs and local inverters |
| lemixtrim_core | gm, quad and loads, with estimated wire loads (the part to be drawn) |
| lemixtrim | core, bias and DAC, with estimated wire loads |

## Trim DAC

From the DAC's own bench (`make dac`), with the outputs on the mixer's loads and a stand-in for
the core's current.

| Figure | tt | ss | ff |
|---|---|---|---|
| step (mV per code) | 1.029 | 0.973 | 1.083 |
| span, code 0 to 63 (mV) | 64.8 | 61.3 | 68.2 |
| largest DNL (LSB) | 0.044 | 0.157 | 0.037 |
| total current (uA) | 29.6 | 28.9 | 30.1 |
| smallest sink margin (mV) | 837 | 577 | 1077 |

Over 40 mismatch seeds at tt the DAC stays monotonic, and the carry DNL has a sigma of 0.14 LSB
and a worst of 0.42 LSB.

## Use

A fresh machine of this project's kind has ngspice 45, the sky130A kit under $PDK_ROOT and the
signoff command. Two commands set up the Python packages and run the mixer, and one runs every
check:

```
python3 -m pip install numpy==2.4.6 pytest==9.2.0
make sim CORNER=ss TEMP=-40
make check
```

`make check` is the test command. It runs the tests, `signoff run` on every configuration in
signoff/, and prints signoff/pending. CI runs it through `bash .ci/run`, which installs what it
uses first.

| Command | What it runs |
|---|---|
| `make sim CORNER=ss TEMP=-40` | the mixer bench at one configured corner, and optionally another temperature |
| `make trim SEED=7` | the production trim on mismatch sample 7 of the row offset_trimmed |
| `make trim-all` | the trim on all 30 samples, written to results/trim_all.csv |
| `make drift CORNER=ff` | the drift bench at one corner |
| `make noise CORNER=tt` | the noise estimate at one corner |
| `make crossings` | the mixer bench at the corner crossings |
| `make dac` | the DAC block's own bench in plain ngspice, at tt, ss, ff and 40 mismatch seeds |
| `make check` | the test command |

On this project's 8-core machine, `bash .ci/run` on a clean clone with an empty HOME took
2 min 53 s, of which `make check` took 171 s (the tests about 25 s, the sign-off run with its two
fault reruns the rest).

Tools: ngspice, signoff, GNU make, patch, and Python 3 with numpy and pytest. signoff is the
project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the
model and the layout are built, the verdict is SIGNOFF OPEN, with every unmet or unbuilt item on
signoff/pending.

## Faults

Two deliberate faults are planted by signoff in a copy of the project, from patches under
tests/faults/. Crossing the DAC outputs at the top level must fail the trimmed offset, and a tail
reference diode sized like a tail must fail the typical conversion gain.

## Documents

doc/design_review.rst holds the review findings and the test or run that covers each.
doc/failures.md holds the design failures met so far, with their causes and fixes.
doc/crossings.md holds the corner crossings.
