# Corner crossings

The three signed-off corners pair slow devices with cold, low supply and high resistors, and fast
devices with hot, high supply and low resistors. The specification's ranges also allow the other
pairings. The mixer and op benches, which hold every block of the macro, and the DAC's own bench
were run once at each of them outside CI with `signoff run crossings/lemixtrim_crossings.toml
-j 3 --out build/crossings` (the command of `make crossings` with three cores) on 2026-12-25, on
the three extractions: the core, the bias block and the DAC each extracted from its layout, no
mismatch. Every crossing met the conversion gain of 4 dB, the bandwidth of 40 MHz, a smallest
saturation margin of 50 mV in the core and in the bias block, the replica current within 5 % of
typical, and a monotonic DAC with 50 mV of sink margin, so no case had to be mended or listed.
The verdict was SIGNOFF PASS (7 of 7 rows). An earlier run, with the core alone extracted, gave
figures within 0.03 dB of gain, 17 MHz of bandwidth and 4 mV of margin of these.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_hot | ss | 1.62 | 85 | high |
| ff_hot_low_supply | ff | 1.62 | 85 | low |
| ff_cold | ff | 1.98 | -40 | low |
| ss_cold_res_low | ss | 1.62 | -40 | low |
| ff_hot_res_high | ff | 1.98 | 85 | high |
| ss_hot_res_low | ss | 1.62 | 85 | low |
| ff_cold_low_supply_res_high | ff | 1.62 | -40 | high |

| Crossing | Gain (dB) | Bandwidth (MHz) | Power (mW) | Tail margin (V) | gm margin (V) | Quad margin (V) | Bias margin (V) | Replica (uA) | DAC step (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.12 | 233 | 1.55 | 0.161 | 0.216 | 0.486 | 0.377 | 19.84 | 1.029 |
| ss_hot | 7.43 | 200 | 1.41 | 0.181 | 0.207 | 0.147 | 0.097 | 19.44 | 1.174 |
| ff_hot_low_supply | 5.16 | 278 | 1.40 | 0.100 | 0.190 | 0.417 | 0.319 | 19.81 | 0.913 |
| ff_cold | 7.09 | 286 | 1.70 | 0.139 | 0.222 | 0.824 | 0.537 | 20.04 | 0.888 |
| ss_cold_res_low | 6.76 | 279 | 1.37 | 0.117 | 0.176 | 0.521 | 0.266 | 19.13 | 0.821 |
| ff_hot_res_high | 7.12 | 209 | 1.73 | 0.212 | 0.264 | 0.447 | 0.420 | 20.32 | 1.244 |
| ss_hot_res_low | 5.55 | 258 | 1.39 | 0.092 | 0.164 | 0.426 | 0.262 | 19.69 | 0.881 |
| ff_cold_low_supply_res_high | 8.51 | 222 | 1.39 | 0.212 | 0.236 | 0.245 | 0.169 | 19.12 | 1.145 |

The DAC's smallest sink margin was 583 mV (ss_cold_res_low) and it was monotonic at every
crossing.

The least gain is at fast devices, 85 C and 1.62 V, where gm/ID is lowest and the loads are low.
The quad's margin and the bias block's are least at slow devices, 85 C and high resistors, where
the load drop is largest and the replica pmos has the least room. The drift and noise benches
were not run at these crossings.
