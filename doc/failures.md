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
