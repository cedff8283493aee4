# CI time

CI runs `make test` on 8 cores, with one ngspice thread a run. It draws and measures the OTA, runs pytest, then runs `signoff run signoff/ota.toml` beside `signoff run signoff/echolp.toml`. The aim is 30 minutes for the whole of CI and the limit is 120 minutes.

## Whole run

A run of .ci/run on a clean clone with an empty HOME took 44.1 minutes (21:28:37 to 22:12:46 on this machine, commit 8808d0e) and ended with exit 0. The filter's configuration ended SIGNOFF PASS after 2085 s in its spec check and 507 s in its fault, and the OTA's ended SIGNOFF PASS, its spec check taking 267 s and its two faults 251 s. Layout, rules and pytest (48 s) took about two minutes together.

A second clean-clone run on commit 73ef8b5 took 42.7 minutes (23:04:16 to 23:46:59) and ended the same way, with SIGNOFF PASS for both configurations and the same dr figures.

The model bench added about 35 CPU minutes to the spec check (four runs of 6.5 to 9.4 minutes) and its fault a further 8.5 minutes of wall time, because the fault runs the model bench again at every corner once the spec check is done. CI is now 14 minutes over its 30-minute aim and within the 45 minutes asked of it before the model bench. The clean-clone run before the model bench took 31.6 minutes (commit d8efca1) and 31.9 minutes (commit d497243).

Before that CI took 39 minutes, most of it in settle_mc. An earlier clean-clone run with the OTA extracted one device a finger had not finished the filter's configuration after 41 minutes, when it was stopped (doc/failures.md).

## Benches

Wall times of single runs inside the clean-clone run on commit 8808d0e, with every core busy, on the schematic cells and the OTA extracted with its fingers merged. Each is the time from the deck being written to the last line of its log.

| Bench | Simulated | Wall time (s) | Runs in the sign-off |
|---|---|---|---|
| step | 4 ms, one filter | 741 to 783 | 4 |
| sine | 6 ms, one filter | 1074 | 1 |
| offset | 3 ms, one filter | 435 to 479 | 10 samples |
| settle | 7.6 periods, one filter core | 71 to 151 | 4 and 30 samples |
| idd | 1.08 ms, one filter | 142 | 1 |
| ota | AC, four held configurations | 10 to 28 | 4 and 30 samples |
| model | OTA blocks (static curves, .noise, ota_block, 200 Hz sine stages) and a 2 ms filter step | 393 to 563 | 4, and 4 more under its fault |

The settle bench now takes both polarities of both OTAs after one release in one filter core, so settle_mc costs under a sixth of its former 260 CPU minutes (30 samples of 70 to 83 s). The sine at tt is the longest single run and the ten offset samples come last, so they set the end of the run.
