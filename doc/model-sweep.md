# 8-bit records from the channel model

The real-number model in model/channel.sv takes every parameter from short block runs of the transistors at a corner, drawn blocks extracted, and converts through the sequencer's RTL in Icarus. These records are too long for transistor runs. At each corner the model is calibrated at 0.3 and 0.7 V in both ramp_half phases, then converts every level from 0.2 to 0.75 V, one conversion each with ramp_half low, in steps of 0.05 mV.

You rebuild this file and doc/plots/transfer8.png with `make model-sweep`, which runs `python3 -m measure.model_sweep`. It runs, for each corner,

```
signoff sim bench/model_sweep.toml sweep --corner CORNER --out build/model-sweep/CORNER -j 1
```

at commit e6e8697. The calibrated error is the largest over the levels, and it includes quantization. The INL is taken from the code edges of the same sweep against the line through the first and last edge. Where the codes stick at 0 or 255 inside the range, the span by which the range runs past the end code's bin on that line counts as INL.

| Corner | Calibrated 8-bit error (LSB) | 8-bit INL (LSB) | Calibrated LSB (mV) |
|---|---|---|---|
| tt | 1.048 | 0.777 | 5.405 |
| ss_cold | 1.033 | 0.739 | 4.706 |
| ff_hot | 1.195 | 0.799 | 6.452 |

The calibrated error at 5 mV steps, which the `model` bench prints in CI as cal8_error_lsb, is 1.025 LSB at tt, 0.812 LSB at ss_cold, 1.125 LSB at ff_hot.

## Parameters

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Follower pair gain |  | 0.7971 | 0.8149 | 0.7569 |
| Follower pair shift at 0.45 V | mV | -0.36 | -6.39 | 8.99 |
| Master pedestal at 0.45 V | mV | 2.31 | 0.43 | 6.55 |
| Slave pedestal at 0.45 V | mV | -4.55 | -3.10 | -5.54 |
| Ramp slope, 8-bit | mV/ns | 0.4373 | 0.3899 | 0.4944 |
| Ramp curvature, 8-bit | uV/ns² | -0.00056 | -0.00052 | -0.00045 |
| Comparator delay, 8-bit, at 0.45 V | ns | 25.15 | 25.59 | 26.96 |
| Comparator delay slope, 8-bit | ns/V | 0.68 | 0.61 | 0.66 |
| Slave droop at 0.45 V | mV/us | -0.0014 | -0.0010 | -0.0639 |
