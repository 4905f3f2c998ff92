# Master track bandwidth under mismatch

The track bandwidth is lowest at the top of the input range, where the mux and master switches have the least gate drive, and on slow transistors at 1.62 V and -40 C. This record draws 300 fixed-seed mismatch samples of the `track_bw` bench at ss_cold, a 0.75 V input and 1.62 V, each held to the specification's 200 MHz. A sample whose run failed counts as a failure.

`make mc-master` runs `signoff run bench/mc_master.toml`, which judges every sample, and then `python3 -m measure.mc_master`, which counts the yield from build/signoff/mc_master/spec/values.csv and writes this file. The sampler chain is extracted from its drawn layouts, the bias block and the comparator load are schematics, and the wires between blocks keep their estimated loads. The sources were at commit e6e8697.

signoff's verdict: SIGNOFF PASS, row track_bw met on the schematic.

| Result | Value |
|---|---|
| Samples run | 300 |
| Runs that failed | 0 |
| Samples at or above 200 MHz | 300 |
| Yield | 100.0 % |
| Median of 300 measured samples | 645.9 MHz |

The 5 lowest samples are listed below, and the seed is the one in each run's deck.

| Sample | Seed | Bandwidth (MHz) |
|---|---|---|
| 157 | 157 | 572.1 |
| 253 | 253 | 575.3 |
| 232 | 232 | 576.8 |
| 235 | 235 | 577.0 |
| 105 | 105 | 578.1 |

## Failures

No measured sample is below 200 MHz.

Every run completed.
