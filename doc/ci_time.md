# CI time

CI runs `make test` on 8 cores, with one ngspice thread a run. It draws and measures the OTA, runs pytest, then runs `signoff run signoff/ota.toml` on one core and `signoff run signoff/echolp_fd.toml` and `signoff run signoff/echolp.toml` on four cores each, side by side. The aim is 30 minutes, the target for both filter configurations together is 75 minutes and the limit is 120 minutes.

## Whole run

The latest run of .ci/run on a clean clone with an empty HOME took 55 minutes (18:02:41 to 18:57:13 on this machine, commit 012e9c1, exit status 0), on the reset counter without feedback, with its drift row reset_hold, and on echolp_fd without its fixed v1 load. signoff/echolp.toml ended SIGNOFF PASS after 2349 s in its spec check and 377 s in its fault, signoff/ota.toml ended SIGNOFF PASS (DRC 232 s, spec 814 s, faults 608 s), and signoff/echolp_fd.toml ended SIGNOFF OPEN with only dr and model_f0 open after 3204 s in its spec check. The run before it, on commit f9db478 with the earlier counter, took 54 minutes (echolp spec 2608 s, echolp_fd spec 3188 s). The tables below are from the earlier run described next and were not remade for these.

An earlier run of .ci/run on a clean clone with an empty HOME took 50 minutes (06:23:56 to 07:14:12 on this machine, commit f6ea592), with each filter configuration on four cores and the OTA's on one. signoff/echolp.toml ended SIGNOFF PASS after 2107 s in its spec check and 356 s in its fault, and signoff/ota.toml ended SIGNOFF PASS (DRC 184 s, spec 599 s, faults 600 s). signoff/echolp_fd.toml took 2962 s in its spec check and ended SIGNOFF FAIL, only because signoff/pending held a row for the stretch row dr_stretch, which may not stand there. That row is removed since, and the exit status of .ci/run was 2 in that run. A whole run of signoff/echolp_fd.toml alone on eight cores, in the working tree on commit 4b2416a and not a clean clone, then ended SIGNOFF OPEN with exit 0 after about 27 minutes. Layout, rules and pytest took about two minutes.

Both runs are within the 75-minute target, 20 and 24 minutes over the 30-minute aim. The runs in the tables below cost about 320 CPU minutes of ngspice, with the model bench counted by its wall time, and the faults add about 25.

An earlier clean-clone run on commit f37ab49, with every configuration on all eight cores, took 51 minutes and failed: the sines of both filters waited for a core and passed ngspice's 30-minute limit. Each configuration now has its own cores and the sines are allowed 45 minutes.

## Where the time goes

One clock period of echolp_fd was timed before its benches were written, on a 0.45 ms step run at tt (20 us of power-down and seven periods, `rusage all`, schematic cells, other runs on the machine): 71.6 s against 54.4 s for echolp with its extracted OTA, or 9.7 s and 7.4 s a period. The fully differential filter has 2394 circuit equations against 1594, but both runs took about 13,300 time points, 4,000 of them rejected, and 43,000 iterations, and device evaluation took 87% and 89% of the time. The cost follows the clock edges, not the size of the circuit, so echolp_fd costs about 1.3 times echolp and not twice.

A whole 4 ms step of echolp at tt took 113,119 time points (79,087 accepted, 34,032 rejected) and 365,901 iterations in 419 s, of which 377 s were device evaluation, 20 s factoring and 6 s solving.

We cut the windows, not the options:

- step and offset stop 21 samples after the step and after the reset opens (2.3 ms and 1.6 ms, from 4 ms and 3 ms), one more sample than the ring fit takes. On the transistors at tt the shorter step moved f0 by 0.002 Hz and Q by 0.0005, and the shorter offset window moved the offset by 0.0001 mV at tt and in two mismatch samples at ss_cold. tests/test_ringfit_window.py fits synthetic rings at these windows, with drifts and sample noise, and holds f0 and Q within a tenth of their limits.
- A deck's own `.options` line follows signoff's and wins, so options could be changed bench by bench. method=trap saved 17 to 31% on step, offset, sine and idd and kept every figure within its tolerance, and reltol=1e-3 saved a factor of 3. Neither was taken, because both let the reset counter open early. The counter is since redesigned and counts right under method=trap, reltol=1e-3 and the default chgtol in every run that finished; under reltol=1e-3 one step run of echolp at ss_cold stopped with "timestep too small" at a phase edge (doc/failures.md). The options are chosen once the drawn ota_fd is in the benches.

## Benches

Times of single runs in the clean-clone run on commit f6ea592, made by benches/run_times.py from the run folders. CPU is ngspice's own analysis time of the run (`rusage time`), and wall is the time from the run's command file to the last file that it wrote. The model bench is a command that runs decks of its own, so only its wall time is given. The fault of echolp reruns the model bench at every corner (356 s) and the OTA's faults rerun ota_block (600 s); they are not in the tables.

### echolp

| Bench | Runs | CPU, each (s) | CPU, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| settle | 34 | 60 to 79 | 39.1 | 62 to 81 | 39.9 |
| offset | 10 | 173 to 199 | 31.1 | 175 to 201 | 31.3 |
| model | 4 | not printed | not printed | 315 to 390 | 22.5 |
| step | 4 | 291 to 306 | 19.8 | 293 to 307 | 19.9 |
| sine | 1 | 758 to 758 | 12.6 | 760 to 760 | 12.7 |
| idd | 1 | 139 to 139 | 2.3 | 140 to 140 | 2.3 |
| ota | 34 | 1 to 3 | 1.3 | 7 to 13 | 6.2 |

### echolp_fd

| Bench | Runs | CPU, each (s) | CPU, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| settle | 34 | 81 to 118 | 55.1 | 83 to 120 | 56.1 |
| offset | 10 | 234 to 283 | 44.5 | 236 to 285 | 44.8 |
| step | 4 | 405 to 429 | 27.9 | 407 to 431 | 28.1 |
| release | 8 | 136 to 154 | 19.5 | 138 to 156 | 19.6 |
| sine | 1 | 1073 to 1073 | 17.9 | 1076 to 1076 | 17.9 |
| ota | 34 | 6 to 13 | 5.5 | 32 to 48 | 23.6 |
| idd | 1 | 158 to 158 | 2.6 | 159 to 159 | 2.6 |

### ota

| Bench | Runs | CPU, each (s) | CPU, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| ota_block | 4 | not printed | not printed | 140 to 425 | 17.8 |

The settle mismatch samples of both filters are the largest share. echolp_fd costs about 1.4 times echolp bench for bench, a little more than the 1.3 of the timed clock period, and its release bench (8 runs) is the only bench of its own.
