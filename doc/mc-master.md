# Master track bandwidth under mismatch

The track bandwidth is lowest at the top of the input range, where the mux and master switches have the least gate drive, and on slow transistors at 1.62 V and -40 C. This record draws 300 fixed-seed mismatch samples of the `track_bw` bench at ss_cold, a 0.75 V input and 1.62 V, and counts each sample against the 200 MHz of row 1. A sample whose run failed counts as a failure.

You rebuild it with `make mc-master`, which runs `python3 -m measure.mc_master`. That runs

```
signoff sim signoff/jelscope.toml track_bw --corner ss_cold --samples 300 --at vdd=1.62 --at vin=0.75 --out build/mc-master -j 4
```

and reads each sample's figure from build/mc-master/spec/values.csv. Every figure is from the sampler chain extracted from its drawn layouts, the bias block and the comparator load as schematics, and estimated wire loads between the blocks, at commit eb1ff8d.

| Result | Value |
|---|---|
| Samples run | 300 |
| Runs that failed | 0 |
| Samples at or above 200 MHz | 300 |
| Yield | 100.0 % |
| Median of 300 measured samples | 641.3 MHz |

The 5 lowest samples are listed below, and the seed is the one in each run's deck.

| Sample | Seed | Bandwidth (MHz) |
|---|---|---|
| 9 | 9 | 565.6 |
| 1 | 1 | 574.5 |
| 255 | 255 | 575.2 |
| 123 | 123 | 575.9 |
| 247 | 247 | 576.1 |

## Failures

No measured sample is below 200 MHz.

Every run completed.
