# CI time

CI runs `make test` on 8 cores, with one ngspice thread a run. It draws and measures the OTA, runs pytest, then runs `signoff run signoff/ota.toml` beside `signoff run signoff/echolp.toml`. The aim is 30 minutes for the whole of CI and the limit is 120 minutes.

## Whole run

A run of .ci/run on a clean clone with an empty HOME took 31.6 minutes (16:55:09 to 17:26:47 on this machine, commit d8efca1) and ended with exit 0. The filter's configuration ended SIGNOFF OPEN after 1840 s in its spec check, and the OTA's ended SIGNOFF PASS, its spec check taking 281 s and its two faults 251 s. Layout, rules and pytest (49 s) took under two minutes together. A second clean-clone run on commit d497243 took 31.9 minutes (17:53:56 to 18:25:51) and ended the same way.

Before this change CI took 39 minutes, most of it in settle_mc. An earlier clean-clone run with the OTA extracted one device a finger had not finished the filter's configuration after 41 minutes, when it was stopped (doc/failures.md).

## Benches

Wall times of single runs inside the clean-clone run above, with every core busy, on the schematic cells and the OTA extracted with its fingers merged. Each is the time from the deck being written to the last line of its log.

| Bench | Simulated | Wall time (s) | Runs in the sign-off |
|---|---|---|---|
| step | 4 ms, one filter | 777 to 836 | 4 |
| sine | 6 ms, one filter | 1043 | 1 |
| offset | 3 ms, one filter | 414 to 436 | 10 samples |
| settle | 7.6 periods, one filter core | 70 to 138 | 4 and 30 samples |
| idd | 1.08 ms, one filter | 232 | 1 |
| ota | AC, four held configurations | 22 | 4 and 30 samples |

The settle bench now takes both polarities of both OTAs after one release in one filter core, so settle_mc costs under a sixth of its former 260 CPU minutes (30 samples of 70 to 83 s). The sine at tt is the longest single run and the ten offset samples come last, so they set the end of the run.
