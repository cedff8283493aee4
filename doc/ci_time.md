# CI time

CI runs `signoff run signoff/echolp.toml` whole on 8 cores, with one ngspice thread a run. The aim is 30 minutes for the whole of CI and the limit is 120 minutes.

## One clock period

The whole filter at tt takes PERIOD_S s of CPU time for each clock period of 61 us. This is the wall time of the step bench at tt (STEP_S s for 4 ms, 65.5 periods, on one core of this machine) divided by the periods simulated. The step and offset benches simulate one filter, the settle bench two.

## Benches

Wall times of single `signoff sim` runs at tt, each on one core while other benches ran beside it.

BENCH_TABLE

## Whole run

WHOLE_RUN
