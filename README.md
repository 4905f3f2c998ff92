# jelscope

jelscope is an on-chip waveform probe for SKY130. It is placed beside a gate-driver or sensor node of a mixed-signal chip, loads that node with at most 150 fF, and returns its waveform as codes through a digital port. An equivalent-time sampler takes one sample of the repetitive node per conversion, and a single-slope converter turns the sample into a count of the 100 MHz clock. Sliding the strobe across successive periods rebuilds a 100 MHz waveform from a 50 ohm node over a 0.2 to 0.75 V range at 1.62 to 1.98 V.

The sampler is a master-follower-slave chain. The master track-and-hold samples on the rising edge of `strobe`. A pfet_01v8_lvt source follower, its body tied to its source, shifts the held level up by one |Vgs|, and an nfet_01v8_lvt follower shifts it back down onto the 1 pF slave. A quarter-size replica of the follower pair, held at a 0.45 V reference, sets the sink current of both nfet followers through a slow servo amplifier, so the two shifts cancel at mid-range at every corner. The slave then holds the level for the whole conversion while the master is free to track again.

```
 in ──50Ω──┐
           calmux ── master_th ── buffer ── slave_th ──┐
 vcal ─1k──┘    ▲        ▲      (pfet SF,   (1 pF)     comparator ── sequencer ── code[7:0], done
               cal     strobe    nfet SF)              ▲                ▲
                                    ▲ vservo           ramp            clk, mode8, ramp_half
                         replica pair ── servo
                                  ▲ vref
                        bias ◄── ibias (feeds every block)
```

## Status of the bootstrapped switches

The master and the mux have bootstrapped switches, drawn and extracted, and the sequencer charges their boost capacitors through reset. A whole `signoff run signoff/jelscope.toml` at commit ed492c3 meets every row of the specification and every planted fault, and misses two rows of the project's own: `stress` (0.41 V above vdd at ss_cold) and `supply_step` (3.88 mV at ss_cold). Both stand in `signoff/pending` with their figures and causes, so the run ends SIGNOFF OPEN and the channel is not signed off. The input capacitance is met with 0.6 fF to spare.

## Results

The sampler chain (calmux, master_th, buffer and slave_th) is drawn in Magic and passes DRC and LVS. Every figure below was simulated in ngspice by `signoff run signoff/jelscope.toml` at commit ed492c3, whose circuits and benches this file's commit keeps, unless its row names another run. "Extracted" means that the four drawn blocks are simulated from their capacitance-only extraction, while the bias, servo, ramp and comparator stay schematics, as planned, and the wires between blocks keep their estimated loads in `netlist/channel.spice`. Because part of each bench is still a schematic, `signoff run` prints these rows as "met on the schematic". "Model" means the real-number model of `model/channel.sv`, whose parameters come from block runs at the same corner. Every simulation runs at a relative tolerance of 1e-4, because the switches' charge injection does not converge at ngspice's default (doc/failures.md). doc/datasheet.md is the user guide, with the calibration procedure and the offsets before and after calibration.

The sequencer holds the master through reset and for 8 clocks after it (see Using the probe), and the benches that run the sequencer release `rst_n` at 40 ns.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Track bandwidth at 0.75 V, 1.62 V | at least 200 MHz | 4117, 3808, 3363 MHz | ss_cold, tt, ff_hot, worst of 30 mismatch samples each | extracted |
| Input capacitance, 0.2 to 0.75 V | at most 150 fF | 149.4 fF | ss_cold | extracted |
| Slave droop over an 8-bit conversion | at most 4 mV | 0.54 mV | ff_hot | extracted |
| Calibrated 6-bit error at 0.2, 0.5, 0.75 V | at most 1 LSB | 0.5, 0.63, 0.38 LSB | tt, ss_cold, ff_hot | extracted |
| 100 MHz sine, amplitude error | at most 12 % | 1.51 % | tt | extracted |
| 100 MHz sine, fit residual | at most 1.5 LSB rms | 0.12 LSB rms | tt | extracted |
| Supply current, 8-bit conversion | at most 350 uA | 164 uA | tt | extracted |
| Servo phase margin | at least 60 degrees | 90.9 degrees | ff_hot (worst) | extracted |
| Good conversions of 0.2, 0.475, 0.75 V in both modes | 6 | 6 | tt, ss_cold, ff_hot | extracted |
| Slave settling margin to its earliest opening, worst of 30 mismatch samples | at least 0 ns | 83.1, 116.8, 40.0 ns | tt, ss_cold, ff_hot | extracted |
| Slave settling margin at the hot crossings | at least 0 ns | 17.9 ns | ff, 1.62 V, 125 C (worst), `make crossings` at commit e6e8697, before the bootstrapped switches | extracted |
| Acquisition time after a 0.55 V, 1 ns edge, to within 1 mV | at most 1.5 ns | 0.75, 1.0, 1.0 ns | tt, ss_cold, ff_hot | extracted |
| Hold-mode feedthrough of a 0.55 V step on `in` | at most 2 mV | 1.00, 0.91, 0.99 mV | tt, ss_cold, ff_hot | extracted |
| Slave change for a 50 mV vdd step during the hold | at most 2 mV | 3.27, 3.88, 3.20 mV (not met) | tt, ss_cold, ff_hot | extracted |
| Wake-up: servo within 1 mV after a 1 us vdd ramp from 0 V | at most 20 us | 6.0, 7.6, 5.2 us | tt, ss_cold, ff_hot | extracted |
| First conversion 20 us after the ramp against one at rest | at most 1 LSB | 0, 1, 0 LSB | tt, ss_cold, ff_hot | extracted |
| Master held level, vcal path against in, at 0.5 V | at most 4.29 mV | 0.62, 0.05, 0.92 mV | tt, ss_cold, ff_hot | extracted |
| Slave window margin to the converted range | at least 0 mV | 163 mV | tt, worst of 30 mismatch samples | extracted |
| Model against transistors, calibrated 6-bit readings, both ramp_half phases averaged | at most 1 LSB | 0.5, 0.5, 0.5 LSB | tt, ss_cold, ff_hot | model and extracted |
| Model against transistors, calibrated 8-bit readings, both ramp_half phases averaged | at most 1 LSB | 0.62 LSB | tt | model and extracted |
| Calibrated 8-bit error (stretch, no limit) | none | 0.88, 0.75, 1.11 LSB | tt, ss_cold, ff_hot | model |
| 8-bit INL (stretch) | at most 1 LSB | 0.72, 0.66, 1.19 LSB (not met) | tt, ss_cold, ff_hot | model |
| Sequencer bench around the model: failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL and model |
| Sequencer slack at 10 ns with a 5 % derate | at least 0 ns | 0.408, 0.148 ns | slow, fast Liberty | stock flow |
| Sequencer DRC, antenna and unrouted nets | 0 | 0 | routed | stock flow |

The model agreement rows average the calibrated readings of both ramp_half phases at each level, so that one clock edge between the model's crossing and the transistors' moves the figure by half an LSB, not a whole one. With single codes the 6-bit row read 0.58, 0 and 0.64 LSB (`make test` at commit 4faa67f). The `model` bench also prints the largest residual of each fit of the model's parameters and the comparator offset's slope over the level. At ss_cold the ramp's quadratic leaves 1.03 mV in 6-bit mode and 0.02 mV in 8-bit mode, the other fits in volts 0.2 mV or less, the comparator delay lines 0.04 ns or less, and the offset moves by 0.08 mV per V (`signoff sim signoff/jelscope.toml model --corner ss_cold` at commit 3fab011, whose model and measures this commit keeps).

The settling, acquisition, feedthrough, path, window and crossing rows are the project's own. Each drawn block also has a configuration of kind analog with DRC, LVS, extraction and one row on that block alone.

| Block | Row | Limit | Result | Size |
|---|---|---|---|---|
| calmux | Bandwidth from 50 ohm at 0.75 V, master as load | at least 600 MHz | 6633 MHz at ff_hot | 79.4 x 34.8 um |
| master_th | Track bandwidth from 50 ohm at 0.75 V to the hold node | at least 600 MHz | 7441 MHz at ff_hot | 45.6 x 29.4 um |
| buffer | Net shift at 0.45 V, 30 mismatch samples | -50 to 50 mV | -36.1 to 24.8 mV | 31.2 x 38.6 um |
| slave_th | Droop over 2.56 us | at most 2.5 mV | 1.55 mV at ff_hot | 33.8 x 23.8 um |

![Drawn sampler chain: calmux, master_th, buffer and slave_th](doc/plots/layout.png)

The block rows come from `signoff run` of each block's own configuration in `.ci/run` on a fresh clone of commit 3b46295, and the buffer's at commit ed492c3. The track bandwidth at a 0.9 V input is a stretch row and gates nothing. With the bootstrapped switches it is 3402 MHz or more at every corner and sample. The supply current is the current into vdd. It includes the 10 uA `ibias` but not the sequencer, which runs as Verilog in d_cosim with its pins on vddd. Sampled noise at the slave is an estimate from .noise (`noise` bench, printed as a stretch row): 347 uV rms at tt, 296 uV at ss_cold and 404 uV at ff_hot, against a plan of about 0.4 mV. Every row that is not met yet, and every part not built yet, is listed in `signoff/pending` with its reason, and `make test` prints that list before sign-off. It holds the three rows named under Status, and the acquisition and supply step rows that `make crossings` missed at some crossings (see Longer records). The 8-bit INL of the model is a stretch row, missed at ff_hot (1.19 LSB).

### Bootstrapped switches

The master and the mux switches are nfet_01v8_lvt devices whose gates sit about 0.9 vdd above the input while they track, from a boost capacitor charged in every hold. The master's capacitor charges from a filtered copy of vdd. The sampling edge comes from the hold phase, two gates after the strobe, which pulls the switch gate and the capacitor's bottom plate down together. The bottom plate's only tie to the input is a late track phase that opens with the strobe, so nothing draws on the sample node at the sampling instant. The vcal switch is 4.5 um against 6 um for `in`, so that both paths show the master the source impedance of a 50 ohm node and split its channel charge alike. The master's pedestal, fitted by the `model` bench of that run, is -82 mV at 0.45 V with a slope of -11 mV per V at tt (-62 mV and -9 mV per V at ss_cold, -107 mV and -20 mV per V at ff_hot), with residuals of 0.3 mV or less, so it no longer follows the level as the plain switch's did, and the calibration takes out what is left.

Four rows of the project's own judge the switches at every corner. `aperture` passes a 0.5 V/ns ramp through 0.2, 0.35, 0.5, 0.65 and 0.75 V at the strobe and reports the spread of the effective sampling instants: 9.9, 1.6 and 12.1 ps at tt, ss_cold and ff_hot against 20 ps. `track_bw_fast` holds the track bandwidth to the plan's 1.5 GHz, met with 3363 MHz at the worst ff_hot sample. `idle` compares the first conversion after 50 us of idle track with one in steady capture at ff_hot, 0.35 mV against 1 mV. `stress` reads every device voltage of the boost circuits over two conversions and misses, 0.41 V above vdd at ss_cold.

The switches cost margin on rows of the specification, at commit ed492c3 against the plain switches at commit 2be239c. The input capacitance rose from 132 to 149.4 fF, although the hold capacitor was cut from 60 to 50 fF for it, and the feedthrough from 0.96 to 0.99 mV. The first conversion after power-up at ss_cold is 1 LSB from one at rest, at its limit, where it was 0. The worst calibrated 6-bit error stayed at 0.63 LSB, the path check fell from 1.82 to 0.92 mV, and the acquisition row moved from 1.0, 1.5 and 1.5 ns to 0.75, 1.0 and 1.0 ns at tt, ss_cold and ff_hot. The supply step, already missed at ss_cold, is now missed at every corner (3.20 to 3.88 mV). The settling row now runs 30 mismatch samples at every corner. With the follower bias at 10 uA, 2 samples at ff_hot missed it, because the follower sink that the servo sets slewed the slave at about 6.5 mV/ns after a fall to 0.2 V. The bias is now 12.5 uA, which leaves a margin of 40.0 ns there and raised the supply current from 129 to 164 uA. doc/failures.md keeps each attempt that did not work.

### Edges and feedthrough

A gate-driver node is sampled on or just after fast edges and keeps moving while the master holds, so three rows of the project's own hold the channel to edges at every corner. `acquisition` strobes at 0.5 to 3 ns, 5, 10, 20 and 50 ns after the end of a 0.55 V edge of 1 ns, rising and falling, and reports the shortest delay from which the slave stays within 1 mV of its level for a DC input. `feedthrough` steps `in` across the range 5 ns after the strobe and reports the largest change of the slave until the end of an 8-bit count. `slave_settling` now takes the drift from the master's hold node, so a slow tail is no longer fitted away.

Three changes meet them. The master switch is drawn with li1-only source and drain strips, which takes the coupling across it from 0.87 to 0.18 fF. The pfet follower runs in eight units (40 uA then, 50 uA since the bootstrapped switches), with half the nfet follower and 2 pF of gate on its source's bias node, so it is on and settled when a strobe comes 1.5 ns after an edge. The sequencer keeps the master holding until `done` and waits 13 clocks before it opens the slave. doc/failures.md keeps the attempts that did not work. The rows of the specification lost margin to these changes at commit 67a78c0 against commit 4388cde, all from `make test`. The supply current rose from 117 to 128 uA, the input capacitance from 130 to 132 fF, the worst calibrated 6-bit error from 0.56 to 0.63 LSB (ss_cold) and the 6-bit model agreement at ss_cold from 0.95 to 1.0 LSB, which is exactly its limit. The path check moved from 1.29 to 1.59 mV. The acquisition row is met at its limit at ss_cold and ff_hot, and the slave's settling margin at ff, 1.62 V and 125 C fell from 56.3 ns (read by the old measure) to 16.8 ns.

### Supply bounce and wake-up

The supply of a gate driver bounces with the node that the probe watches, and the probe is powered up in the field before a diagnostic read. `supply_step` steps vdd by 50 mV, up and down, in 1 ns, centred on the strobe and 20 ns, 100 ns and 130 ns after it, with the bias on the same supply and the sequencer's pins on vddd, and reports the largest change of the slave against a run without the step. `wake_up` ramps vdd from 0 V in 1 us with `ibias` applied, in a transient where every node starts at 0 V, reports when the servo output comes within 1 mV of its final level, and compares the code of a conversion started at 20 us with one at rest.

Three changes answer the supply step. The master's dummy switch runs from a 0.2 pF reservoir that follows vdd while the switch is on and is cut off with it, so the dummy takes back the charge of the supply level at which the switch opened. The reference reaches the buffer through a 1 Mohm, 1 pF filter. A 0.36 pF capacitor from vdd to the sinks' gates raises the follower current with a step by the share that the followers' drains need. A cascode on the follower drains, as first planned, carries the slave's charging current and broke the acquisition row at ff_hot, and a wider pfet current source with a 6 pF bypass broke it once drawn (doc/failures.md). The row is met at tt and ff_hot. At ss_cold a 50 mV dip 10 ns before the slave opens, at a 0.75 V input, moves the slave by 3.77 mV: the dip takes vdd to 1.57 V and leaves the pfet follower's current source 0.15 V, where its current follows vdd. That row stands in `signoff/pending` with its three attempts. The sequencer's pins now have their own supply `vddd`. In `netlist/channel.spice` each of the sequencer's outputs passes the two inverters of a buffer cell on vddd. The sequencer's stock flow is unchanged and still names its power net VDD, the platform's name, which the channel's vddd is meant to feed.

The rows of the specification and the previous rows lost margin to these changes at commit 4faa67f against commit 7f43326, all from `make test`. The path check moved from 1.59 to 1.82 mV and the calibrated 6-bit error at tt from 0.44 to 0.63 LSB, while the worst calibrated error stays 0.63 LSB. The supply current stays at 128 uA. The track bandwidth, the settling margin and the 6-bit model agreement gained margin, and the acquisition and feedthrough figures did not move.

### Longer records

Three longer runs are recorded in doc/ and are not part of CI. Each was last made at commit e6e8697, with the plain switches, and none has been run with the bootstrapped switches.

`make crossings` is `signoff run bench/crossings.toml`. It runs each block's shortest bench, the project's edge, supply, wake-up, settling, path and window rows and the whole channel's conversions at five crossing corners, which pair each process with the other end of the supply and temperature ranges and set the passives against the transistors. Every limit of the specification and every budget of the plan that the record checks is a row there, and `measure/crossings.py` only writes doc/crossings.md from signoff's table. It ends SIGNOFF OPEN. Every budget holds, and so does every row but two. `acquisition` takes 1.75 ns at ss_hot (ss, 1.62 V, 125 C) after a rising edge, and `supply_step` moves the slave by 3.96 mV at ss_cold_rc_low and 2.96 mV at ff_cold for the dip 10 ns before the slave opens, and by 2.42 mV at ss_hot for the step on the strobe. Both stand in `signoff/pending`, since the follower pair is rebuilt for the linear sampler.

`make mc-master` is `signoff run bench/mc_master.toml`, 300 mismatch samples of the track bandwidth at ss_cold, 0.75 V and 1.62 V, and `measure/mc_master.py` counts the yield into doc/mc-master.md. All 300 meet 200 MHz, the worst is 572 MHz and the median 646 MHz. `make model-sweep` runs the model's 8-bit sweeps at every corner, in 0.05 mV steps, and writes doc/model-sweep.md and the transfer-error plot of the datasheet. The 8-bit INL there is 0.78, 0.74 and 0.80 LSB at tt, ss_cold and ff_hot.

### Sine capture

![Reconstructed 100 MHz sine at tt](doc/plots/sine.png)

The plot shows the eight calibrated codes of the `sine` bench at tt over the fitted sine. `make sine` generates it with `measure/sine.py`, `make layout-plot` draws the layout picture with `layout/plot.py`, and `make model-sweep` draws doc/plots/transfer8.png with `measure/model_sweep.py`. `make plots` makes all three.

## Using the probe

You start a conversion with a rising edge of `strobe`, which must stay high for at least 40 ns and low for at least two clocks before the next one. The master holds from that edge. `done` pulses for one clock when `code` is valid, 82 clocks later in 6-bit mode and 274 in 8-bit mode, and the next strobe may come 5 clocks after `done`. The master holds until `done`. The slave opens 13 clocks after the strobe is synchronised, because at ff, 1.62 V and 125 C a full-range fall settles onto the slave in 122.5 ns, 17.9 ns before its earliest opening (`signoff/jelscope_crossings.toml`), and at ff_hot in 88.4 ns. A strobe may come 1.5 ns after the end of an edge on the probed node. After power-up, hold `rst_n` low until vdd is up and start the first conversion 20 us or more after vdd starts to rise; doc/datasheet.md gives the sequence.

`hold_request` is high during reset and for 8 clocks after `rst_n` rises, so the master holds and the calibration mux is open while the boost capacitors of their switches charge. It falls on the 8th rising clock edge after `rst_n` rises, and the master then tracks for 5 clocks. A strobe is accepted from the 14th clock after `rst_n` rises, that is when its rising edge comes after the 13th rising clock edge, and `hold_request` then rises on the second edge after it as in every conversion. A strobe that is high through reset, or that rises during the precharge or the 5 track clocks, starts nothing until it has been seen low. The benches release `rst_n` at least 16 clocks before their first strobe.

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | Supply of the analog channel, bias and ramp included |
| vddd | supply | 1.62 to 1.98 V | Supply of the sequencer and its pins |
| in | analog input | 0.2 to 0.75 V | Probed node |
| vcal | analog input | 0.2 to 0.75 V | DC calibration level, decoupled by 2 pF inside the mux |
| cal | digital input | vddd | 1 selects vcal |
| ibias | current input | 10 uA | Forced into the bias diode |
| clk | digital input | vddd, 100 MHz | Counting clock |
| strobe | digital input | vddd | Rising edge is the sampling instant |
| mode8 | digital input | vddd | 1 gives 8-bit mode (256 counts), 0 gives 6-bit mode (64 counts) |
| ramp_half | digital input | vddd | 1 releases the ramp on the falling clock edge, for calibration |
| rst_n | digital input | vddd | Asynchronous reset of the sequencer |
| code[7:0] | digital output | vddd | Count latched at the comparator flip; 6-bit mode uses code[5:0] |
| done | digital output | vddd | One-clock pulse when code is valid |

Calibrate each mode on its own. With `cal` high, convert `vcal` at 0.3 V and at 0.7 V, each once with `ramp_half` low and once high, and average the two codes of each level (c̄0.3, c̄0.7). A code c then reads as V = 0.3 V + (c + 0.5 − (c̄0.3 + 0.25)) × 0.4 V / (c̄0.7 − c̄0.3). `measure/calibration.py` implements it, and doc/datasheet.md gives the procedure step by step.

## Building and testing

The project needs these tools on the path: `signoff` (the sign-off command of this machine), ngspice 45 with its d_cosim library for Icarus (`ivlng`), Icarus Verilog 13 installed beside ngspice, Magic with the sky130A PDK under `$PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` for the sequencer's flow, and Python 3 with numpy, pytest and matplotlib. `make layout-plot` also needs a Python with the klayout module (`$PYTHON_EXE`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stay in `signoff/pending`, the last line is SIGNOFF OPEN.

```
make test         # pytest, then signoff run on each configuration in signoff/
make sine         # capture the 100 MHz sine at tt and write doc/plots/sine.png
make layout-plot  # draw the sampler chain into doc/plots/layout.png
make crossings    # signoff run bench/crossings.toml, writes doc/crossings.md
make mc-master    # signoff run bench/mc_master.toml, writes doc/mc-master.md
make model-sweep  # the model's 8-bit sweeps at every corner, writes doc/model-sweep.md
make flow         # the sequencer through the stock OpenROAD flow, as the flow bench runs it
make plots        # every plot of the datasheet
```

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and each must turn a met row into a failing one.

| Fault | Slip | Row that fails |
|---|---|---|
| level_start | The sequencer starts on the strobe's level instead of its rising edge | logic_bench |
| servo_compensation | The servo's compensation capacitor is drawn 3.6 um a side instead of 36 um | servo_stability |
| ramp_legs | Ramp legs 3 and 4 take their enable from mode8_n, so only two legs charge the ramp in 6-bit mode | cal6_error, at every corner |
| mux_gate_via | The via to the gate strap of the mux's calibration switch is left out of the layout | LVS of calmux |
| master_switch_strips | The master's sampling switch is drawn as the generator draws it by default, with metal1 strips over its contacts and no vss strap between them | feedthrough, at every corner |

The ramp_legs fault is the one that moves a figure of the model. On a patched copy, `signoff sim` of the `model` bench at tt printed a 6-bit ramp slope (ramp_slope6_mv_per_ns) of 0.871 mV/ns against 1.714 mV/ns on the clean design at commit d42c3cc, and an 8-bit slope of 0.436 mV/ns on both.

`make` compiles the sequencer for d_cosim into `build/cosim`, installs the measures and draws the layout into `build/layout` with `layout/sampler.tcl`. `make crossings` and `make mc-master` write their record whatever signoff's verdict, and then exit as `signoff run` did, so they fail on SIGNOFF FAIL and pass on PASS or OPEN. `.ci/run` installs the packages, builds and runs `make test`.

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a block, and `channel.spice`, which joins them with estimated wire loads and the sequencer |
| layout/ | The Magic script that draws the sampler chain from the kit's generators, and the layout picture's generator |
| rtl/ | The sequencer and its d_cosim wrapper |
| model/ | Real-number model of the channel and its conversion testbench |
| flow/ | The sequencer's stock OpenROAD flow script, configuration and constraints |
| bench/ | ngspice benches of the rows, and the configurations of the crossing, mismatch and model-sweep records; `bench/blocks/` holds the block benches and `bench/model/` the model's block runs and conversions |
| measure/ | Python measures that the benches' post scripts run, and the writers of the records |
| tb/ | Self-checking sequencer testbench around the model, and the `logic` bench |
| tests/ | pytest tests of the measures, and planted faults in `tests/faults/` |
| signoff/ | Sign-off configurations (the channel, its hot crossings and each drawn block), the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures, the long records and plots |

## Bench run times

CPU time of one run of each bench at one corner, from `signoff sim signoff/jelscope.toml BENCH`, including the model load and the post script.

| Bench | Corner | CPU time |
|---|---|---|
| track_bw | ss_cold | 178 s |
| input_cap | ss_cold | 1096 s |
| servo | tt | 2.1 s |
| supply | tt | 12 s |
| droop | ff_hot | 21 s |
| cal6 | tt | 27 s |
| function | tt | 40 s |
| sine | tt | 157 s |
| logic | none | 0.3 s |
| buffer_tb | tt | 2.3 s |
| bias_tb | tt | 2.6 s |
| ramp_tb | tt | 3.0 s |
| comparator_tb | tt | 24 s |
| settle | tt | 8.6 s |
| acquisition | ff_hot | 214 s |
| feedthrough | tt | 31 s |
| supply_step | tt | 35 s |
| wake_up | tt | 161 s |
| path | tt | 7.4 s |
| window | tt | 8.7 s |
| noise | tt | 7.4 s |
| master_tb | ss_cold | 99 s |
| calmux_tb | ss_cold | 41 s |
| model | tt | 197 s |
| flow | none | 116 s |

The times above the settle bench were taken on the schematic before the chain was drawn, and the settle, path, window and noise benches with the drawn blocks extracted, all at ngspice's default relative tolerance. The acquisition, feedthrough, supply_step and wake_up times are wall times with the drawn blocks extracted, at 1e-4. The model bench took 190 s at tt both at the default and at 1e-4, 235 s at 1e-4 once its comparator run held the level on the slave, and 197 s once each ramp of its converter run ran for the whole count. At ss_cold it took 330 s once it converted each 6-bit test level in both ramp_half phases (`signoff sim` on the commit that carries this file). The flow's time is wall time on one core, 46 s of it in detailed routing, from `signoff sim` of the flow bench after the sequencer's reset change. A whole `signoff run signoff/jelscope.toml` simulates the rows at their corners and the 180 mismatch samples of the track bandwidth and the window in parallel, and took 398 s of its spec check on 8 cores and 84 s for its four planted faults in `.ci/run` on a fresh clone at commit 790a295. Each drawn block's own configuration, with DRC, LVS, extraction and its row, takes 4 to 11 s of wall time (buffer 42 s of CPU for its 90 samples), and `signoff/jelscope_crossings.toml` 10 s. At commit e6e8697 `make crossings` took 7 min 55 s of wall time on 8 cores, beside `make model-sweep` at 2 min 43 s, and `make mc-master` took 49 s. That `.ci/run` took 9 minutes, install and build included. On a fresh clone at commit 3615d2b, `.ci/run` took 12 minutes, 523 s of it the spec check of `signoff/jelscope.toml` and 102 s its planted faults.
