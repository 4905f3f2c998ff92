# 8-bit records from the channel model

The real-number model in model/channel.sv takes every parameter from short block runs of the transistors at a corner, drawn blocks extracted, and converts through the sequencer's RTL in Icarus. These records are too long for transistor runs. At each corner the model is calibrated at 0.3 and 0.7 V in both ramp_half phases, then converts every level from 0.2 to 0.75 V, one conversion each with ramp_half low, in steps of 0.05 mV.

You rebuild this file and doc/plots/transfer8.png with `make model-sweep`, which runs `python3 -m measure.model_sweep`. It runs, for each corner,

```
signoff sim bench/model_sweep.toml sweep --corner CORNER --out build/model-sweep/CORNER -j 1
```

at commit 6a8cb4c. The calibrated error is the largest over the levels, and it includes quantization. The INL is taken from the code edges of the same sweep against the line through the first and last edge.

| Corner | Calibrated 8-bit error (LSB) | 8-bit INL (LSB) | Calibrated LSB (mV) |
|---|---|---|---|
| tt | 1.149 | 0.751 | 5.405 |
| ss_cold | 0.972 | 0.725 | 4.706 |
| ff_hot | 1.260 | 0.766 | 6.452 |

The calibrated error at 5 mV steps, which the `model` bench prints in CI as cal8_error_lsb, is 1.100 LSB at tt, 0.938 LSB at ss_cold, 1.250 LSB at ff_hot.

## Parameters

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Follower pair gain |  | 0.7969 | 0.8146 | 0.7566 |
| Follower pair shift at 0.45 V | mV | -0.39 | 6.49 | -7.51 |
| Master pedestal at 0.45 V | mV | -1.38 | -1.68 | 1.30 |
| Slave pedestal at 0.45 V | mV | -4.34 | -3.02 | -5.23 |
| Ramp slope, 8-bit | mV/ns | 0.4361 | 0.3895 | 0.4918 |
| Ramp curvature, 8-bit | uV/ns² | -0.00026 | -0.00048 | 0.00023 |
| Comparator delay, 8-bit, at 0.45 V | ns | 18.66 | 19.42 | 20.45 |
| Comparator delay slope, 8-bit | ns/V | -0.07 | -0.06 | -3.32 |
| Slave droop at 0.45 V | mV/us | -0.0004 | 0.0013 | -0.0640 |
