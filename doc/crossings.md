# Corner crossings

The three signed-off corners pair slow devices with cold, low supply and high resistors, and fast
devices with hot, high supply and low resistors. The specification's ranges also allow the other
pairings. The mixer and op benches, which hold every block of the macro, and the DAC's own bench were run
once at each of them outside CI with `make crossings` (`signoff run
crossings/lemixtrim_crossings.toml`, the extracted core with the schematic bias block and DAC,
no mismatch). Every crossing met the conversion gain of 4 dB, the bandwidth of 40 MHz, a
smallest saturation margin of 50 mV in the core and in the bias block, the replica current
within 5 % of typical, and a monotonic DAC with 50 mV of sink margin, so no case had to be
mended or listed. The verdict was SIGNOFF PASS.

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
| tt | 7.15 | 244 | 1.55 | 0.162 | 0.231 | 0.468 | 0.359 | 19.83 | 1.029 |
| ss_hot | 7.45 | 208 | 1.41 | 0.181 | 0.223 | 0.128 | 0.076 | 19.42 | 1.185 |
| ff_hot_low_supply | 5.18 | 292 | 1.40 | 0.100 | 0.203 | 0.403 | 0.305 | 19.73 | 0.905 |
| ff_cold | 7.12 | 304 | 1.69 | 0.139 | 0.234 | 0.810 | 0.537 | 19.94 | 0.877 |
| ss_cold_res_low | 6.79 | 293 | 1.37 | 0.119 | 0.187 | 0.504 | 0.249 | 19.20 | 0.832 |
| ff_hot_res_high | 7.14 | 219 | 1.73 | 0.212 | 0.281 | 0.428 | 0.421 | 20.25 | 1.233 |
| ss_hot_res_low | 5.59 | 270 | 1.39 | 0.094 | 0.177 | 0.409 | 0.244 | 19.74 | 0.890 |
| ff_cold_low_supply_res_high | 8.53 | 234 | 1.39 | 0.211 | 0.251 | 0.229 | 0.153 | 19.01 | 1.130 |

The least gain is at fast devices, 85 C and 1.62 V, where gm/ID is lowest and the loads are low.
The quad's margin and the bias block's are least at slow devices, 85 C and high resistors, where
the load drop is largest and the replica pmos has the least room. The drift and noise benches
were not run at these crossings.
