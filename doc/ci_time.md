# CI time

CI runs `signoff run signoff/echolp.toml` whole on 8 cores, with one ngspice thread a run. The aim is 30 minutes for the whole of CI and the limit is 120 minutes.

## One clock period

The whole filter at tt takes 8.8 s of CPU time for each clock period of 61 us. This is the wall time of the step bench at tt (579 s for 4 ms, 65.5 periods, on one core of this machine) divided by the periods simulated. It was not timed on its own before the benches were written. The step and offset benches simulate one filter, the settle bench two.

## Benches

Wall times of single `signoff sim` runs at tt, each on one core while other benches ran beside it.

| Bench | Simulated | Wall time at tt (s) | Runs in the sign-off | CPU time in the sign-off (min) |
|---|---|---|---|---|
| step | 4 ms, one filter | 579 | 3 | about 29 |
| sine | 6 ms, one filter | 788 | 1 | about 13 |
| offset | 3 ms, one filter | not timed alone | 10 samples | about 75, from the step |
| settle | 14 periods, two filters | 387 | 3 and 30 samples | about 260 |
| idd | 1.08 ms, one filter | 124 | 1 | about 2 |
| ota | AC, four held configurations | 7 | 3 and 30 samples | about 5 |

The settle bench dominates, because settle_mc runs it for 30 mismatch samples. The sine at tt was timed before the options gained gmin=1e-15, and the idd bench before the OTA1 load was added.

## Whole run

Two whole sign-off runs were timed on this machine with all 8 cores: 47 minutes (2843 s) and 42 minutes (2541 s), the second with the present options. A run of .ci/run on a clean clone with an empty HOME took 39 minutes (2366 s) and ended SIGNOFF OPEN. pytest adds under a minute. CI is therefore over its 30-minute aim and well inside its 120-minute limit. Most of the time is settle_mc, and the way to the aim is a shorter settle bench, for example one release per run with the two polarities taken by the two filters.
