# Crossing corners

The sign-off corners keep slow transistors cold and fast ones hot, with the passives following the transistors. The crossings below pair each process with the other end of the temperature and supply ranges, and set the passives against the transistors. Each block's shortest bench runs at each crossing, with the rows of the plan and the whole channel's conversions of 0.2, 0.475 and 0.75 V in both modes.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_hot | ss, 1.62 V, 125 C, res and cap nominal |
| ff_hot_low | ff, 1.62 V, 125 C, res and cap nominal |
| ff_cold | ff, 1.98 V, -40 C, res and cap nominal |
| ss_cold_rc_low | ss, 1.62 V, -40 C, res and cap low |
| ff_hot_rc_high | ff, 1.98 V, 125 C, res and cap high |

`make crossings` runs `signoff run bench/crossings.toml`, which judges every row below at every crossing, and then `python3 -m measure.crossings`, which writes this file from build/signoff/crossings/spec/table.md and values.csv. The limits are the specification's and the plan's, as each row's description says, and the status is the one that signoff gave. calmux, master_th, buffer and slave_th are extracted from their drawn layouts, the other blocks are schematics, and the wires between blocks keep their estimated loads. signoff labels a figure "schematic" when part of its bench is a schematic, and the netlist column of values.csv reads "schematic" here. The sources were at commit e6e8697.

signoff's verdict: SIGNOFF OPEN.

| Row | Limit | Unit | ss_hot | ff_hot_low | ff_cold | ss_cold_rc_low | ff_hot_rc_high | Status |
|---|---|---|---|---|---|---|---|---|
| track_bw | at least 200 | MHz | 710 | 1217 | 1583 | 770.9 | 1118 | met on the schematic |
| input_cap | at most 150 | fF | 124.5 | 119.9 | 118 | 113.6 | 129.8 | met on the schematic |
| servo_stability | at least 60 | degrees | 90.89 | 90.95 | 91.67 | 92 | 90.89 | met on the schematic |
| function_corners | at least 6 |  | 6 | 6 | 6 | 6 | 6 | met on the schematic |
| slave_settling | at least 0 | ns | 75.21 | 17.9 | 113.8 | 113.2 | 30.63 | met on the schematic |
| path_check | at most 4.29 | mV | 0.0214 | 0.4137 | 1.794 | 0.2978 | 1.389 | met on the schematic |
| slave_window | at least 0 | mV | 238.8 | 247.5 | 264.1 | 238.4 | 217.9 | met on the schematic |
| acquisition | at most 1.5 | ns | 1.75 | 1.5 | 1 | 1.5 | 1.25 | missed on the schematic |
| feedthrough | at most 2 | mV | 0.8653 | 0.8371 | 0.9383 | 1.046 | 0.768 | met on the schematic |
| supply_step | at most 2 | mV | 2.417 | 1.813 | 2.959 | 3.962 | 1.481 | missed on the schematic |
| wake_up | at most 20 | us | 5.871 | 6.405 | 6.398 | 4.599 | 8.252 | met on the schematic |
| wake_up_code | at most 1 | LSB | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| vref | at least 0.36, at most 0.54 | V | 0.405 | 0.405 | 0.495 | 0.405 | 0.495 | met on the schematic |
| ramp_reach6 | at least 0.74 | V | 1.063 | 1.07 | 1.071 | 1.197 | 0.9617 | met on the schematic |
| ramp_reach8 | at least 0.74 | V | 1.105 | 1.112 | 1.113 | 1.244 | 0.9987 | met on the schematic |
| ramp_ratio | at least 3.92, at most 4.08 |  | 3.99 | 3.995 | 3.992 | 3.991 | 3.996 | met on the schematic |
| ramp_bow | at most 0.86 | mV | 0.429 | 0.3202 | 0.3693 | 0.5913 | 0.2179 | met on the schematic |
| comparator_range | at least 0.74 | V | 0.85 | 0.85 | 0.85 | 0.85 | 0.85 | met on the schematic |
| comparator_coupling | at most 1 | mV | 0.6546 | 0.7004 | 0.3012 | 0.323 | 0.5791 | met on the schematic |
| window_top | at most 0.74 | V | 0.6815 | 0.6672 | 0.6979 | 0.6903 | 0.69 | met on the schematic |
| window_bottom | at least 0.2 | V | 0.249 | 0.259 | 0.2811 | 0.2484 | 0.284 | met on the schematic |
| replica_offset | at least -5, at most 5 | mV | -0.8937 | -2.378 | 0.7449 | 1.906 | -1.757 | met on the schematic |
| follower_sink | at least 5 | uA | 33.19 | 26.72 | 71.17 | 134.7 | 28.93 | met on the schematic |

| Row | Description |
|---|---|
| track_bw | the specification's track bandwidth, 0.75 V input, 1.62 V supply, nominal devices |
| input_cap | the specification's input capacitance while tracking, worst over 0.2 to 0.75 V |
| servo_stability | the specification's phase margin of the follower servo loop |
| function_corners | the specification's conversions of 0.2, 0.475 and 0.75 V in both modes, complete, in range and rising with the level |
| slave_settling | the plan's slave settling row: the slave's earliest opening after the strobe, less its settling to 1 mV after a full-range step |
| path_check | the plan's path row: the master's held level at 0.5 V through vcal against through in |
| slave_window | the plan's slave window row, nominal devices: margin of the held levels at 0.2 and 0.75 V to the range that the ramp and comparator convert |
| acquisition | the plan's acquisition row: shortest delay from the end of a 0.55 V, 1 ns edge to a strobe that leaves the slave within 1 mV |
| feedthrough | the plan's feedthrough row: the slave's change over an 8-bit count when in steps 0.2 to 0.75 V after the strobe |
| supply_step | the plan's supply bounce row: the slave's change when vdd steps 50 mV in 1 ns during the hold |
| wake_up | the plan's wake-up row: time from the start of a 1 us vdd ramp until the servo output stays within 1 mV |
| wake_up_code | the plan's wake-up row: the first conversion's 8-bit code against one at rest, 0.45 V |
| vref | the plan's budget of the reference: 0.45 V within 0.09 V, which moves the window by 0.02 V |
| ramp_reach6 | the plan's ramp budget: the 6-bit ramp's fitted line 61 counts after its release reaches the window's top |
| ramp_reach8 | the plan's ramp budget: the 8-bit ramp's fitted line 253 counts after its release reaches the window's top |
| ramp_ratio | the plan's ramp legs: the 6-bit slope over the 8-bit one, four equal legs against one within 2 % |
| ramp_bow | the plan's ramp budget: 6-bit bow from a straight line under 0.05 LSB6 |
| comparator_range | the plan's comparator input range: the highest level converted in 6-bit mode (0.85 V tried) reaches the window's top |
| comparator_coupling | the plan's droop budget: the comparator's coupling onto the slave over a 6-bit ramp |
| window_top | the plan's slave window budget: the held level of a 0.75 V input at most 0.74 V |
| window_bottom | the plan's slave window budget: the held level of a 0.2 V input at least 0.20 V, so the sink keeps 0.15 V |
| replica_offset | the plan's servo budget: the replica within 5 mV of vref, a tenth of the window's 50 mV margin |
| follower_sink | the plan's settling budget: the nfet follower sink slews 0.55 V onto the 1 pF slave in 110 ns, before its earliest opening |

## Items that did not pass

- `acquisition` (fail): 1.75 ns (at most 1.5) at ss_hot; 5 values from 1 to 1.75, 1 outside
- `supply_step` (fail): 3.9618 mV (at most 2) at ss_cold_rc_low; 5 values from 1.4812 to 3.9618, 3 outside
