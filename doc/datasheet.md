# jelscope datasheet

jelscope is an equivalent-time waveform probe for SKY130. You place it beside a repetitive node of a mixed-signal chip, such as a gate-driver output or a sensor line, and it returns that node's waveform as codes through a digital port. Each conversion takes one sample. A master track-and-hold holds the node on the rising edge of `strobe`, a pair of source followers copies the held level onto a 1 pF slave track-and-hold, and a single-slope converter counts the 100 MHz clock until a ramp passes the slave's level. Moving the strobe across successive periods of the node rebuilds its waveform. The probe tracks a 100 MHz signal from a 50 ohm node over 0.2 to 0.75 V and loads the node with at most 150 fF while it tracks.

## Block diagram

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

| Block | Function |
|---|---|
| calmux | Two bootstrapped nfet_01v8_lvt switches connect `in` (cal low) or `vcal` (cal high) to the master. Each opens once `hold_request` rises, with the master already holding, and closes again when the master lets go, so its 130 fF boost capacitor is recharged from vdd in every hold. `vcal` is decoupled by 2 pF inside the block, and its switch is narrower than the `in` switch (4.5 against 6 um), so that both paths show the master the same source impedance as a 50 ohm node. |
| master_th | A bootstrapped nfet_01v8_lvt switch holds the input on 50 fF from the rising edge of `strobe` until the sequencer drops `hold_request`. While it tracks, a 200 fF boost capacitor, charged in hold from a filtered copy of vdd, holds its gate about 0.9 vdd above the input, so its on-resistance and turn-off instant do not follow the level. Two gate delays after the strobe, the hold phase pulls the gate down through two nfets in series and the capacitor's bottom plate to vss, after the plate has been cut from the input. A 0.5 um dummy, on in track and off in hold, flattens the pedestal over the range. |
| buffer | A pfet_01v8_lvt follower with its body on its source shifts the level up, and an nfet_01v8_lvt follower shifts it back down. A replica pair at the reference `vref`, a quarter of vdd (0.45 V at 1.8 V), sets the sink current through a slow servo, so the two shifts cancel at mid-range at every corner. |
| slave_th | A transmission gate onto 1 pF holds the copied level for the whole conversion. |
| ramp | Cascoded pfet legs charge a 2 pF MIM capacitor from 0 V, one leg in 8-bit mode and four in 6-bit mode. |
| comparator | A two-stage comparator with a pfet_01v8_lvt input pair flips when the ramp passes the slave's level. |
| sequencer | Synthesisable SystemVerilog synchronises `strobe` and the comparator output, times the conversion and counts. It and its pins run on their own supply, vddd. |

The sampler chain (calmux, master_th, buffer and slave_th) is drawn in Magic from the PDK's device generators. The ramp, comparator, bias and servo are schematics.

![Drawn sampler chain](plots/layout.png)

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | Supply of the analog channel, bias and ramp included |
| vddd | supply | 1.62 to 1.98 V | Supply of the sequencer and its pins |
| in | analog input | 0.2 to 0.75 V | Probed node |
| vcal | analog input | 0.2 to 0.75 V | DC calibration level, decoupled by 2 pF inside the mux |
| cal | digital input | vddd | 1 selects vcal |
| ibias | current input | 10 uA | Forced into the bias diode |
| clk | digital input | vddd, 100 MHz | Counting clock |
| strobe | digital input | vddd | Rising edge is the sampling instant; high for at least 40 ns |
| mode8 | digital input | vddd | 1 gives 8-bit mode (256 counts), 0 gives 6-bit mode (64 counts) |
| ramp_half | digital input | vddd | 1 releases the ramp on the falling clock edge, for calibration |
| rst_n | digital input | vddd | Asynchronous reset of the sequencer |
| code[7:0] | digital output | vddd | Count latched at the comparator flip; 6-bit mode uses code[5:0] |
| done | digital output | vddd | One-clock pulse when code is valid |

## Conversion timing

The master holds on the rising edge of `strobe` itself, so the sampling instant never passes through the logic. The sequencer sees the strobe through a two-stage synchroniser and raises `hold_request`, which keeps the master holding after the strobe falls.

| Step | Clocks | Master | Slave | Ramp |
|---|---|---|---|---|
| Idle | open-ended | track | track | reset at 0 V |
| Strobe rises | 0 | hold | track | reset |
| hold_request rises on the second clock edge | 1 to 2 | hold | track | reset |
| The slave settles | 13 | hold | track | reset |
| The slave opens | 1 | hold | hold | reset |
| Count until the synchronised comparator output is high | 64 or 256 | hold | hold | rising |
| Latch the code, pulse done, hold_request falls | 1 | track | track | reset |

`done` rises 82 clocks after the strobe in 6-bit mode and 274 clocks after it in 8-bit mode. The code counts the rising clock edges from the ramp's release until the synchronised comparator output is seen high, so it carries a fixed latency of two counts plus the comparator's delay, which calibration removes. It saturates at 63 or 255 and never wraps. Hold `mode8` and `ramp_half` steady from the strobe to `done`, because the ramp reads `mode8` directly. After you change `mode8`, let 1 us pass before the next strobe. The ramp legs that switch bleed into the ramp for several hundred ns, and in the model's block run at tt (`make model-sweep` at commit 4fb2d73) the first 8-bit ramp released 50 ns after the change rose 5 % faster over its first 300 ns than the ones after it. The master holds until `done`, so the follower output stays still while the slave holds, even when the probed node keeps switching. The next strobe may rise 5 clocks after `done`, which gives the master and the follower time to reacquire (see Dynamic accuracy).

The slave waits 13 clocks because the servo holds the nfet follower's sink lowest at the fast corner and 125 C, where a full-range fall is slowest to settle onto the slave. At ff, 1.62 V and 125 C the fall settles to 1 mV in 122.5 ns, 17.9 ns before the slave opens (`signoff/jelscope_crossings.toml` in `make test`), and at ff_hot in 88.4 ns (`settle` bench of `make test`). Both figures take the drift from the master's hold node. Mismatch is not in those runs.

## Power-up

The servo starts from an empty compensation capacitor and the reference from an empty filter, so the channel needs a few microseconds after power-up before its conversions are valid. Power it up in this order:

1. Bring up vddd and hold `rst_n` low.
2. Apply `ibias` and ramp vdd. The channel was simulated with vdd rising from 0 V in 1 us.
3. Release `rst_n` once vdd is up. The sequencer then precharges for 8 clocks and tracks for 5, as described below, and waits for a strobe.
4. Start the first conversion 20 us or more after vdd starts to rise.

`hold_request` is high during reset and for 8 clocks after `rst_n` rises. The master holds and the calibration mux is open during that time, so the boost capacitors that drive the gates of their switches charge before the first sample. `hold_request` falls on the 8th rising clock edge after `rst_n` rises, and the master tracks for at least 5 clocks before a strobe can arm. The sequencer accepts a strobe from the 14th clock after `rst_n` rises, which means that the strobe's rising edge must come after the 13th rising clock edge, and it raises `hold_request` on the second clock edge after the strobe, as in every conversion. A strobe that is high through reset, or that rises during the precharge or the 5 track clocks, is ignored until it has been seen low. A strobe that rises close to the 13th clock edge can be taken either way by the synchroniser, so leave at least 16 clocks (160 ns at 100 MHz) from the release of `rst_n` to the first strobe, as every bench does.

In the `wake_up` bench, a transient in which every node starts at 0 V, the servo output was within 1 mV of its final level 6.0, 7.6 and 5.2 us after the ramp began at tt, ss_cold and ff_hot (`signoff run signoff/jelscope.toml` at commit ed492c3, drawn blocks extracted). An 8-bit conversion of 0.45 V started 20 us after the ramp began gave the same code as one at rest 10 us later at tt and ff_hot, and a code 1 LSB away at ss_cold, within the limit. The first valid conversion may therefore come 20 us after vdd starts to rise, with the reset sequence above.

## Idle track

The boost capacitors hold their charge while the channel tracks, and leak slowly at high temperature. The longest idle track between two strobes is 50 us, the period of a 20 kHz gate driver. After 50 us of idle track at ff_hot the first conversion's slave level differs by 0.35 mV from one in steady capture with strobes 1 us apart (`idle` bench, same run). The boosted gate holds at least 50 us. A longer idle has not been simulated.

## Electrical characteristics

Every figure in the table was simulated in ngspice by `signoff run signoff/jelscope.toml` at commit ed492c3, whose circuits this file's commit keeps, at a relative tolerance of 1e-4. "Extracted" means that the four drawn blocks are simulated from their capacitance-only extraction, while the ramp, comparator, bias and servo are schematics and the wires between blocks keep their estimated loads. "Model" means the real-number model of model/channel.sv, whose parameters come from block runs of the same netlists at the same corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The exception is the sequencer's reset, which now holds the master for 8 clocks after `rst_n` rises (see Power-up). The benches that run the sequencer were changed with it, and of their rows only the conversions at tt were simulated again, with 6 good conversions. Their other figures are from the design before the change.

| Parameter | Condition | Limit | Result | Corner | Source |
|---|---|---|---|---|---|
| Track bandwidth, -3 dB | response to a 5 mV step from a 50 ohm source, 0.75 V, 1.62 V, worst of 30 mismatch samples | at least 200 MHz | 4117 / 3808 / 3363 MHz | ss_cold / tt / ff_hot | extracted |
| Track bandwidth at 0.9 V (stretch) | as above, 0.9 V input | at least 200 MHz | 4109 / 3876 / 3402 MHz | ss_cold / tt / ff_hot | extracted |
| Input capacitance while tracking | charge drawn by a 5 mV step, worst of 0.2 to 0.75 V | at most 150 fF | 149.4 fF | ss_cold | extracted |
| Slave droop | one 8-bit conversion | at most 4 mV | 0.54 mV | ff_hot | extracted |
| Calibrated 6-bit error | 0.2, 0.5 and 0.75 V after calibration at 0.3 and 0.7 V | at most 1 LSB | 0.5 / 0.63 / 0.38 LSB | tt / ss_cold / ff_hot | extracted |
| 100 MHz sine, amplitude error | 0.4 Vpp at 0.45 V through 50 ohm, 8 phases, 6-bit | at most 12 % | 1.51 % | tt | extracted |
| 100 MHz sine, fit residual | as above | at most 1.5 LSB rms | 0.12 LSB rms | tt | extracted |
| Supply current | into vdd over an 8-bit conversion, 1.8 V, with the 10 uA `ibias`; the sequencer runs on vddd | at most 350 uA | 164 uA | tt | extracted |
| Servo phase margin | follower servo loop | at least 60 degrees | 90.9 degrees | ff_hot (worst) | extracted |
| Conversions that complete in range | 0.2, 0.475 and 0.75 V in both modes | 6 | 6 | every corner | extracted |
| Slave settling margin | full-range step 5 ns before the strobe, to 1 mV, worst of 30 mismatch samples | at least 0 ns | 83.1 / 116.8 / 40.0 ns | tt / ss_cold / ff_hot | extracted |
| Acquisition time | 0.55 V edge of 1 ns, rising and falling, to within 1 mV | at most 1.5 ns | 0.75 / 1.0 / 1.0 ns | tt / ss_cold / ff_hot | extracted |
| Hold-mode feedthrough | 0.55 V step on `in` 5 ns after the strobe, slave until the end of an 8-bit count | at most 2 mV | 1.00 / 0.91 / 0.99 mV | tt / ss_cold / ff_hot | extracted |
| Calibration path against `in` | master's held level at 0.5 V | at most 4.29 mV | 0.92 mV | ff_hot (worst) | extracted |
| Slave window inside the converted range | 6-bit, worst of 30 mismatch samples | at least 0 mV | 163 mV | tt (worst) | extracted |
| Sampled noise at the slave (estimate) | .noise, see below | none | 296 / 347 / 404 uV rms | ss_cold / tt / ff_hot | extracted |
| Model against transistors, 6-bit | calibrated readings of 0.2, 0.35, 0.5, 0.6 and 0.75 V, both ramp_half phases averaged | at most 1 LSB | 0.5 / 0.5 / 0.5 LSB | tt / ss_cold / ff_hot | model and extracted |
| Model against transistors, 8-bit | calibrated readings of 0.2, 0.5 and 0.75 V, both ramp_half phases averaged | at most 1 LSB | 0.62 LSB | tt | model and extracted |
| Calibrated 8-bit error (stretch) | 0.2 to 0.75 V in 5 mV steps, with quantization | none | 0.88 / 0.75 / 1.11 LSB | tt / ss_cold / ff_hot | model |
| 8-bit INL (stretch) | 0.25 mV steps, end-point line, clipped ends counted | at most 1 LSB | 0.72 / 0.66 / 1.19 LSB, not met at ff_hot | tt / ss_cold / ff_hot | model |
| Sequencer slack, 10 ns clock, 5 % derate | routed on sky130_fd_sc_hd | at least 0 ns | 0.408 / 0.148 ns | slow / fast Liberty | flow |
| Sequencer DRC, antenna and unrouted nets | routed | 0 | 0 | | flow |

The two model agreement rows compare the model and the transistors at each level on the average of the calibrated readings of both ramp_half phases. One clock edge between the model's crossing and the transistors' then moves the figure by half an LSB rather than a whole one. The INL row counts a span of the range where the codes stick at 0 or 255 against the end-point line, by how far the range runs past the end code's bin on that line.

The 8-bit model figures of `make model-sweep` are recorded in doc/model-sweep.md, with 0.05 mV steps. The sequencer's logic bench runs in Icarus around the model: 0 of its checks fail, and no output is unknown after reset.

## Dynamic accuracy

The probe is placed on nodes that switch fast, so you will often strobe on or just after an edge, and the node keeps moving while the master holds. The figures below were simulated by `signoff run signoff/jelscope.toml` at commit ed492c3 on the extracted sampler chain, with the sequencer's pins driven through 50 ohm.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Acquisition time | end of a 0.55 V edge of 1 ns to the strobe, slave within 1 mV of its DC level for every later strobe | at most 1.5 ns | 0.75 ns | 1.0 ns | 1.0 ns |
| Error with the strobe 1 ns after the edge | worse of rising and falling | none | -0.85 mV | +0.85 mV | -0.93 mV |
| Hold-mode feedthrough | 0.55 V step on `in` 5 ns after the strobe, either way | at most 2 mV | 1.00 mV | 0.91 mV | 0.99 mV |
| Supply step | 50 mV vdd step of 1 ns, up or down, centred on the strobe or 20, 100 or 130 ns after it; 0.2 and 0.75 V | at most 2 mV | 3.27 mV, not met | 3.88 mV, not met | 3.20 mV, not met |
| Wake-up | vdd ramped from 0 V in 1 us with `ibias` applied, until the servo is within 1 mV of its final level | at most 20 us | 6.0 us | 7.6 us | 5.2 us |
| First conversion after wake-up | 8-bit code of 0.45 V, 20 us after the ramp starts, against one at rest | at most 1 LSB | 0 LSB | 1 LSB | 0 LSB |

Leave at least 1.5 ns between the end of an edge and the strobe if you need the level to within 1 mV. Closer to the edge, the pfet follower is still settling when the master switch opens, and its gate charge moves the held level by a few mV.

Feedthrough is the coupling across the open master switch, which is drawn with li1-only strips to keep it to 0.18 fF. The master holds until `done`, so the probed node may switch during a conversion without moving the follower output under the slave. The coupling appears at the slave as soon as it is sampled, and nothing adds to it during the count.

The supply of a gate driver bounces with the node that you probe. A step of vdd between the strobe and the slave's opening reaches the slave through the followers and through the master. The servo's reference reaches the buffer through a 1 us filter. A capacitor from vdd to the sinks' gates raises the follower current with a step by the share that the followers' drains need, before the servo could answer. With the bootstrapped switches the row is not met at any corner. At tt the worst case is the step centred on the strobe, 3.27 mV, while steps 20 and 100 ns after it move the slave by 0.90 and 0.29 mV. At ss_cold the dip 10 ns before the slave opens is the worst, 3.88 mV. The step on the strobe reaches the master while it samples, and that path is not answered yet.

## Calibration

The ramp's slope, the comparator's delay and the followers' shift move over process, supply and temperature, so you calibrate each mode on its own before you trust a reading. The comparator's delay and the leg ratio differ between the modes, so a calibration of one mode does not serve the other.

1. Set `mode8` to the mode that you calibrate, and set `cal` high.
2. Drive `vcal` to 0.3 V. Convert once with `ramp_half` low and once with it high, and average the two codes into c̄0.3.
3. Drive `vcal` to 0.7 V and convert in the same two ways, averaging into c̄0.7.
4. Set `cal` low and `ramp_half` low for measurements.
5. Read a code c as V = 0.3 V + (c + 0.5 − (c̄0.3 + 0.25)) × 0.4 V / (c̄0.7 − c̄0.3). The calibrated LSB is 0.4 V / (c̄0.7 − c̄0.3).
6. Repeat steps 1 to 5 for the other mode.

The two codes of a level are taken half a clock apart, so their average sits 0.25 count below the ramp's crossing, while a single code sits 0.5 count below it on average. That is why the formula centres a single code with +0.5 and the calibration averages with +0.25. Where you average two codes of a measured level over both `ramp_half` phases, use c̄ + 0.25 in place of c + 0.5. `measure/calibration.py` implements the formula.

Note that the vcal source must be able to recharge the 2 pF decoupling capacitor between conversions. The benches drive it through 1 kohm. The calibration path and `in` hold the same level within 1.29 mV at 0.5 V at every corner.

## Offset before and after calibration

The table gives the reading's error at three levels, from 8-bit conversions of the whole channel on transistors (extracted sampler chain) in the `model` bench of `make test`. Each figure comes from two codes of the level averaged over both `ramp_half` phases, because single codes quantize the offset to a whole LSB (4.3 mV in 8-bit mode, 17 mV in 6-bit mode). Before calibration, a code is read against the nominal ramp of 1.1 V full scale starting at 0 V, as (c̄ + 0.25) × 1.1 V / 256. After calibration, it is read with the procedure above.

| Corner | Before, 0.2 V | Before, 0.5 V | Before, 0.75 V | After, 0.2 V | After, 0.5 V | After, 0.75 V | Calibrated LSB |
|---|---|---|---|---|---|---|---|
| tt | +63.2 mV | -2.6 mV | -52.8 mV | +2.0 mV | -1.4 mV | +1.7 mV | 5.44 mV |
| ss_cold | +80.4 mV | +48.9 mV | +31.0 mV | +3.5 mV | -2.4 mV | +1.8 mV | 4.71 mV |
| ff_hot | +54.6 mV | -49.9 mV | -130.2 mV | +3.2 mV | -3.2 mV | +1.6 mV | 6.45 mV |

Before calibration the error changes sign across the range, because the follower pair's gain is only 0.76 to 0.81 and the ramp's slope moves by up to 15 % from nominal. The calibration removes both. What is left after it is within one calibrated LSB, and it is mostly the half-count resolution of two averaged codes. The calibrated LSB is larger than the nominal 4.3 mV for the same reason as the gain: the follower compresses the 0.4 V between the calibration levels into fewer counts.

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the sampled noise is an estimate. The `noise` bench adds the master's and the slave's kT/C, the followers' noise integrated over the slave's bandwidth and the comparator's input noise from .noise runs, as uncorrelated terms. The master has no DC operating point while it tracks, because its boost capacitor floats, so its part is kT/C of the hold node with the capacitance read while the master holds. It gives 274 uV rms at ss_cold, 316 uV at tt and 371 uV at ff_hot at the slave (`noise` bench of `make test`), about 0.07 LSB in 8-bit mode, with the comparator's input noise (150 to 249 uV) and the followers (183 to 207 uV) as the largest parts.

## Channel model

model/channel.sv is a real-number SystemVerilog model of the analog chain, driven by the sequencer's RTL in Icarus. Each term of the chain is a named parameter: the master pedestal against level (offset, slope and curvature, and the calibration path's own offset and slope), the follower pair's shift, gain and curvature, the slave pedestal and droop, the ramp's start, slope and curvature in each mode, the comparator's offset and its slope with the level, its delay and the rise of the held level as the ramp nears it, the pins' delay, and the count with its synchroniser latency and saturation. The `model` bench takes every parameter from three short block runs at the corner it is given (the sampler chain, the comparator's offset, and the ramp and comparator against a level held on the slave), converts the same levels with the model and with the whole channel on transistors, and compares the calibrated readings of each level, averaged over both ramp_half phases.

![8-bit transfer error from the model](plots/transfer8.png)

The plot shows the calibrated 8-bit error over the input range at each corner from `make model-sweep`, averaged over the input span of each code, so that the sawtooth of single codes (up to half an LSB either way) is left out. What remains is the chain's bow against the chord through the calibration levels, 0.37 to 0.70 LSB at mid-range (`make model-sweep` at commit e6e8697), which the INL row measures.

## Sequencer implementation

`make flow` takes rtl/sequencer.sv through the stock OpenROAD flow on sky130_fd_sc_hd at a 10 ns clock, repairing at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty corners. It times the routed design one corner at a time with a 5 % derate. In the `flow` bench (`signoff sim signoff/jelscope.toml flow`) the worst slack is 0.408 ns at the slow corner and 0.148 ns at the fast corner, both hold checks, with no DRC, antenna or unrouted-net violation.
