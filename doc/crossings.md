# Corner crossings

The three signed-off corners pair slow devices with cold, low supply and high resistors, and fast
devices with hot, high supply and low resistors. The specification's ranges also allow the other
pairings. The mixer and op benches, which hold every block of the macro, and the DAC's own bench were run
once at each of them outside CI with `make crossings` (`signoff run
crossings/lemixtrim_crossings.toml`, the extracted core with the schematic bias block and DAC,
no mismatch). Every crossing met the conversion gain of 4 dB, the bandwidth of 40 MHz, a
smallest saturation margin of 50 mV in the core and in the bias block, the replica current
within 5 % of typical, and a monotonic DAC with 50 mV of sink margin, so no case had to be
mended or listed. The verdict was SIGNOFF PASS. The configuration now lists the drawn bias
block and DAC with their layouts as well, and the figures below have not been made again on
the three extractions.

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
| tt | 7.15 | 244 | 1.55 | 0.161 | 0.215 | 0.484 | 0.377 | 19.84 | 1.029 |
| ss_hot | 7.46 | 207 | 1.41 | 0.182 | 0.207 | 0.143 | 0.095 | 19.50 | 1.185 |
| ff_hot_low_supply | 5.19 | 292 | 1.40 | 0.099 | 0.189 | 0.417 | 0.321 | 19.74 | 0.905 |
| ff_cold | 7.11 | 303 | 1.69 | 0.138 | 0.221 | 0.824 | 0.537 | 19.95 | 0.877 |
| ss_cold_res_low | 6.79 | 293 | 1.37 | 0.119 | 0.176 | 0.517 | 0.263 | 19.21 | 0.832 |
| ff_hot_res_high | 7.16 | 219 | 1.73 | 0.211 | 0.263 | 0.448 | 0.421 | 20.26 | 1.233 |
| ss_hot_res_low | 5.58 | 269 | 1.39 | 0.093 | 0.164 | 0.422 | 0.260 | 19.76 | 0.890 |
| ff_cold_low_supply_res_high | 8.54 | 233 | 1.39 | 0.210 | 0.235 | 0.246 | 0.172 | 19.04 | 1.130 |

The least gain is at fast devices, 85 C and 1.62 V, where gm/ID is lowest and the loads are low.
The quad's margin and the bias block's are least at slow devices, 85 C and high resistors, where
the load drop is largest and the replica pmos has the least room. The drift and noise benches
were not run at these crossings.
