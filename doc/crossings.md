# Corner crossings

The three signed-off corners pair slow devices with cold, low supply and high resistors, and fast
devices with hot, high supply and low resistors. The specification's ranges also allow the other
pairings. The mixer bench, which holds every block of the macro, was run once at each of them
outside CI with `make crossings` (`signoff run crossings/lemixtrim_crossings.toml`, schematic
netlists, no mismatch). Every crossing met the conversion gain of 4 dB, the bandwidth of 40 MHz
and a smallest saturation margin of 50 mV, so no case had to be mended or listed.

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

| Crossing | Gain (dB) | Bandwidth (MHz) | Power (mW) | Tail margin (V) | gm margin (V) | Quad margin (V) |
|---|---|---|---|---|---|---|
| tt | 7.67 | 255 | 1.55 | 0.155 | 0.301 | 0.384 |
| ss_hot | 8.00 | 213 | 1.40 | 0.133 | 0.270 | 0.109 |
| ff_hot_low_supply | 5.71 | 308 | 1.38 | 0.091 | 0.266 | 0.336 |
| ff_cold | 7.62 | 316 | 1.68 | 0.136 | 0.299 | 0.734 |
| ss_cold_res_low | 7.30 | 311 | 1.38 | 0.113 | 0.234 | 0.438 |
| ff_hot_res_high | 7.65 | 226 | 1.72 | 0.204 | 0.375 | 0.328 |
| ss_hot_res_low | 6.14 | 286 | 1.39 | 0.086 | 0.230 | 0.341 |
| ff_cold_low_supply_res_high | 9.05 | 240 | 1.37 | 0.185 | 0.318 | 0.176 |

The least gain is at fast devices, 85 C and 1.62 V, where gm/ID is lowest and the loads are low.
The quad's margin is least at slow devices, 85 C and high resistors, where the load drop is
largest, as the headroom table of the architecture predicts. The DAC, drift and noise benches
were not run at these crossings.
