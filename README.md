# jelscope

jelscope is an on-chip waveform probe for SKY130. It is placed beside a gate-driver or sensor node of a mixed-signal chip, loads that node with about 100 fF, and returns its waveform as codes through a digital port. An equivalent-time sampler takes one sample of the repetitive node per conversion, and a single-slope converter turns the sample into a count of the 100 MHz clock. Sliding the strobe across successive periods rebuilds a 100 MHz waveform from a 50 ohm node over a 0.2 to 0.75 V range at 1.62 to 1.98 V.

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

## Results

Every figure below is from the schematic netlists with estimated wire loads, simulated in ngspice by `signoff run signoff/jelscope.toml` on the commit that carries this file. None comes from an extracted layout or from the model yet, because neither exists.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Track bandwidth at 0.75 V, 1.62 V | at least 200 MHz | 629 MHz | ss_cold, worst of 30 mismatch samples | schematic |
| Track bandwidth at 0.75 V, 1.62 V | at least 200 MHz | 1139 MHz | tt, worst of 30 mismatch samples | schematic |
| Input capacitance, 0.2 to 0.75 V | at most 150 fF | 116 fF | ss_cold | schematic |
| Slave droop over an 8-bit conversion | at most 4 mV | 1.1 mV | ff_hot | schematic |
| Calibrated 6-bit error at 0.2, 0.5, 0.75 V | at most 1 LSB | 0.50, 0.63, 0.63 LSB | tt, ss_cold, ff_hot | schematic |
| 100 MHz sine, amplitude error | at most 12 % | 0.83 % | tt | schematic |
| 100 MHz sine, fit residual | at most 1.5 LSB rms | 0.08 LSB rms | tt | schematic |
| Supply current, 8-bit conversion | at most 350 uA | 134 uA | tt | schematic |
| Servo phase margin | at least 60 degrees | 90.8 degrees | ff_hot (worst) | schematic |
| Good conversions of 0.2, 0.475, 0.75 V in both modes | 6 | 6 | tt, ss_cold, ff_hot | schematic |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Model against transistors, 6-bit and 8-bit | at most 1 LSB | not built | | model |
| Sequencer flow slack and violations | 0 or better | not built | | flow |

The track bandwidth at a 0.9 V input is a stretch row and gates nothing. It reaches 203 MHz at the worst tt sample, and 20 MHz at the worst ss_cold sample of `signoff sim signoff/jelscope.toml track_bw --corner ss_cold --samples 30`, where the switches have almost no gate drive. The supply current includes the 10 uA `ibias` but not the sequencer, which runs as Verilog in d_cosim. Every row that is not met yet, and every part not built yet, is listed in `signoff/pending` with its reason, and `signoff run` prints it.

![Reconstructed 100 MHz sine at tt](doc/plots/sine.png)

The plot shows the eight calibrated codes of the `sine` bench at tt over the fitted sine. `make sine` generates it with `measure/sine.py`.

## Using the probe

You start a conversion with a rising edge of `strobe`, which must stay high for at least 40 ns and low for at least two clocks before the next one. The master holds from that edge. `done` pulses for one clock when `code` is valid, 73 clocks later in 6-bit mode and 265 in 8-bit mode, and the next strobe may come 5 clocks after `done`.

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | One supply for the whole channel |
| in | analog input | 0.2 to 0.75 V | Probed node |
| vcal | analog input | 0.2 to 0.75 V | DC calibration level, decoupled by 2 pF inside the mux |
| cal | digital input | vdd | 1 selects vcal |
| ibias | current input | 10 uA | Forced into the bias diode |
| clk | digital input | 100 MHz | Counting clock |
| strobe | digital input | vdd | Rising edge is the sampling instant |
| mode8 | digital input | vdd | 1 gives 8-bit mode (256 counts), 0 gives 6-bit mode (64 counts) |
| ramp_half | digital input | vdd | 1 releases the ramp on the falling clock edge, for calibration |
| rst_n | digital input | vdd | Asynchronous reset of the sequencer |
| code[7:0] | digital output | vdd | Count latched at the comparator flip; 6-bit mode uses code[5:0] |
| done | digital output | vdd | One-clock pulse when code is valid |

Calibrate each mode on its own. With `cal` high, convert `vcal` at 0.3 V and at 0.7 V, each once with `ramp_half` low and once high, and average the two codes of each level (c̄0.3, c̄0.7). A code c then reads as V = 0.3 V + (c + 0.5 − (c̄0.3 + 0.25)) × 0.4 V / (c̄0.7 − c̄0.3). `measure/calibration.py` implements it.

## Building and testing

The project needs these tools on the path: `signoff` (the sign-off command of this machine), ngspice 45 with its d_cosim library for Icarus (`ivlng`), Icarus Verilog 13 installed beside ngspice, and Python 3 with numpy, pytest and matplotlib. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stay in `signoff/pending`, the last line is SIGNOFF OPEN.

```
make sine    # capture the 100 MHz sine at tt and write doc/plots/sine.png
make test    # pytest, then signoff run on each configuration in signoff/
```

`make` compiles the sequencer for d_cosim into `build/cosim` and installs the measures. `.ci/run` installs the packages, builds and runs `make test`.

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a block, and `channel.spice`, which joins them with estimated wire loads and the sequencer |
| rtl/ | The sequencer and its d_cosim wrapper |
| bench/ | ngspice benches of the rows; `bench/blocks/` holds the bring-up benches of the follower pair, bias, ramp and comparator |
| measure/ | Python measures that the benches' post scripts run |
| tb/ | Self-checking sequencer testbench and the `logic` bench |
| tests/ | pytest tests of the measures, and planted faults in `tests/faults/` |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design failures and plots |

## Bench run times

CPU time of one run of each bench at one corner, from `signoff sim signoff/jelscope.toml BENCH`, including the model load and the post script.

| Bench | Corner | CPU time |
|---|---|---|
| track_bw | tt | 2.2 s |
| input_cap | tt | 2.8 s |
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

A whole `signoff run` simulates the rows at their corners and the 90 mismatch samples of the track bandwidth in parallel, and took about 3 minutes on 8 cores.
