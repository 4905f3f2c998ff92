# Crossing corners

The sign-off corners keep slow transistors cold and fast ones hot, with the passives following the transistors. The crossings below pair each process with the other end of the temperature and supply ranges, and set the passives against the transistors. Each block's shortest bench runs once at each crossing, and the whole channel converts 0.2, 0.475 and 0.75 V in both modes in the `function` bench. The design review named 0.2 V at the fast crossings and 0.75 V at the slow ones.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_hot | ss, 1.62 V, 125 C, res and cap nominal |
| ff_hot_low | ff, 1.62 V, 125 C, res and cap nominal |
| ff_cold | ff, 1.98 V, -40 C, res and cap nominal |
| ss_cold_rc_low | ss, 1.62 V, -40 C, res and cap low |
| ff_hot_rc_high | ff, 1.98 V, 125 C, res and cap high |

`make crossings` runs `python3 -m measure.crossings`, which runs `signoff sim bench/crossings.toml BENCH --corner CROSSING --out build/crossings/CROSSING/BENCH -j 1` for every bench and crossing, four at a time, and writes this file. `track_bw` runs with `--at vdd=1.62 --at vin=0.75`, and every other bench at the crossing's own supply. Every figure is from calmux, master_th, buffer and slave_th extracted from their drawn layouts, the other blocks as schematics, and estimated wire loads between the blocks, at commit 97c1d1d.

A figure is marked marginal when it holds its limit by less than the margin given, and failed when its bench did not run or did not print it. The limits are rows of the specification where one applies, and otherwise the budgets of the architecture.

| Bench | Figure | Limit | Marginal within | ss_hot | ff_hot_low | ff_cold | ss_cold_rc_low | ff_hot_rc_high | Basis |
|---|---|---|---|---|---|---|---|---|---|
| bias_tb | Reference vref (V) | 0.36 to 0.54 V | 0.02 | 0.405 | 0.405 | 0.495 | 0.405 | 0.495 | Budgets: a 0.09 V move of the 0.45 V reference moves the window 0.02 V |
| ramp_tb | 6-bit ramp after 61 counts (V) | ≥ 0.74 V | 0.05 | 1.06 | 1.07 | 1.07 | 1.2 | 0.961 | Budgets: the ramp reaches the window's top after the latency |
| ramp_tb | 8-bit ramp after 253 counts (V) | ≥ 0.74 V | 0.05 | 1.1 | 1.11 | 1.11 | 1.24 | 0.998 | Budgets: the ramp reaches the window's top after the latency |
| ramp_tb | Slope ratio, 6-bit to 8-bit | 3.92 to 4.08 | 0.02 | 3.99 | 3.995 | 3.992 | 3.991 | 3.996 | Blocks: four equal legs against one, within 2 % |
| ramp_tb | 6-bit ramp bow (mV) | ≤ 0.86 mV | 0.1 | 0.429 | 0.32 | 0.369 | 0.591 | 0.218 | Budgets: ramp bow under 0.05 LSB6 |
| comparator_tb | Highest level converted (V) | ≥ 0.74 V | 0.1 | 0.85 | 0.85 | 0.85 | 0.85 | 0.85 | Budgets: comparator reaches the window's top, 0.85 V planned |
| comparator_tb | Coupling onto the slave (mV) | ≤ 1 mV | 0.2 | 0.655 | 0.7 | 0.301 | 0.323 | 0.579 | Budgets: comparator coupling within the droop budget |
| buffer_tb | Slave window top (V) | ≤ 0.74 V | 0.02 | 0.681 | 0.667 | 0.698 | 0.69 | 0.69 | Budgets: slave window within 0.20 to 0.74 V |
| buffer_tb | Slave window bottom (V) | ≥ 0.20 V | 0.02 | 0.247 | 0.257 | 0.279 | 0.246 | 0.281 | Budgets: slave window within 0.20 to 0.74 V, sink keeps 0.15 V |
| buffer_tb | Replica offset from vref (mV) | -5 to 5 mV | 1 | -0.894 | -2.38 | 0.745 | 1.91 | -1.76 | Budgets: servo error, a tenth of the window's 50 mV margin |
| buffer_tb | nfet follower sink (uA) | ≥ 5 uA | 5 | 23.1 | 11.7 | 86.5 | 195 | 14.8 | Slews 0.55 V onto the 1 pF slave in 110 ns, before its earliest opening 120 ns after the strobe |
| servo | Servo phase margin (degrees) | ≥ 60 degrees | 10 | 90.8 | 90.9 | 91.6 | 92 | 90.8 | Row servo_stability (budget 70 degrees) |
| window | Slave window margin to the converted range (mV) | ≥ 0 mV | 10 | 236 | 245 | 261 | 236 | 221 | Row slave_window, nominal here |
| settle | Settling margin to the slave's earliest opening (ns) | ≥ 0 ns | 5 | 88.5 | 56.3 | 114 | 113 | 64.1 | Row slave_settling |
| path | Held level, vcal path against in (mV) | ≤ 4.29 mV | 0.5 | 0.117 | 0.471 | 1.59 | 0.247 | 1.22 | Row path_check |
| track_bw | Track bandwidth, 0.75 V, 1.62 V (MHz) | ≥ 200 MHz | 400 | 715.3 | 1264 | 1636 | 772.9 | 1152 | Row track_bw (budget 600 MHz) |
| input_cap | Input capacitance (fF) | ≤ 150 fF | 10 | 123 | 118 | 116 | 112 | 127 | Row input_cap |
| function | Good conversions | 6 of 6 |  | 6 | 6 | 6 | 6 | 6 | Row function_corners |
| function | 6-bit codes at 0.2, 0.475, 0.75 V | 1 to 62, rising |  | 17, 30, 43 | 17, 29, 42 | 18, 30, 43 | 15, 27, 38 | 20, 34, 47 | Row function_corners: each conversion completes, in range and rising with the level |
| function | 8-bit codes at 0.2, 0.475, 0.75 V | 1 to 254, rising |  | 59, 109, 161 | 61, 108, 157 | 64, 112, 162 | 52, 98, 145 | 73, 125, 180 | Row function_corners: each conversion completes, in range and rising with the level |
