# 8-bit records from the channel model

The real-number model in model/channel.sv takes every parameter from short block runs of the transistors at a corner, drawn blocks extracted, and converts through the sequencer's RTL in Icarus. These records are too long for transistor runs. At each corner the model is calibrated at 0.3 and 0.7 V in both ramp_half phases, then converts every level from 0.2 to 0.75 V, one conversion each with ramp_half low, in steps of 0.05 mV.

You rebuild this file and doc/plots/transfer8.png with `make model-sweep`, which runs `python3 -m measure.model_sweep`. It runs, for each corner,

```
signoff sim bench/model_sweep.toml sweep --corner CORNER --out build/model-sweep/CORNER -j 1
```

at commit 62a3be1. The calibrated error is the largest over the levels, and it includes quantization. The INL is taken from the code edges of the same sweep against the line through the first and last edge.

| Corner | Calibrated 8-bit error (LSB) | 8-bit INL (LSB) | Calibrated LSB (mV) |
|---|---|---|---|
| tt | 0.968 | 0.773 | 5.442 |
| ss_cold | 1.124 | 0.774 | 4.734 |
| ff_hot | 0.984 | 0.795 | 6.452 |

The calibrated error at 5 mV steps, which the `model` bench prints in CI as cal8_error_lsb, is 0.906 LSB at tt, 1.100 LSB at ss_cold, 0.975 LSB at ff_hot.

## Parameters

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Follower pair gain |  | 0.7969 | 0.8147 | 0.7565 |
| Follower pair shift at 0.45 V | mV | -0.39 | -6.42 | 8.94 |
| Master pedestal at 0.45 V | mV | -1.38 | -1.87 | 1.30 |
| Slave pedestal at 0.45 V | mV | -4.35 | -3.05 | -5.25 |
| Ramp slope, 8-bit | mV/ns | 0.4373 | 0.3899 | 0.4944 |
| Ramp curvature, 8-bit | uV/ns² | -0.00056 | -0.00052 | -0.00045 |
| Comparator delay, 8-bit, at 0.45 V | ns | 25.14 | 25.55 | 27.45 |
| Comparator delay slope, 8-bit | ns/V | 0.26 | 0.41 | -2.25 |
| Slave droop at 0.45 V | mV/us | 0.0003 | 0.0024 | -0.0654 |
