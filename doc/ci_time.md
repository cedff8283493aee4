# CI time

CI runs `make test` on 8 cores, with one ngspice thread a run. It draws both OTA cores, runs the rule script on them and pytest, then runs the four configurations side by side: signoff/ota.toml and signoff/ota_fd.toml on one core each, signoff/echolp_fd.toml on five and signoff/echolp.toml on three. The aim is 30 minutes and the limit 120 minutes.

## Whole run

The latest run of .ci/run on a clean clone with an empty HOME took 60 minutes (00:33:01 to 01:33:09 on this machine, commit 81f3112, exit status 0), with the drawn ota_fd in every bench of echolp_fd and both products on the configuration's options (the next section). signoff/echolp.toml ended SIGNOFF PASS after 2940 s in its spec check and 609 s in its fault, signoff/echolp_fd.toml SIGNOFF OPEN with only dr and model_f0 open after 2737 s and 323 s, signoff/ota.toml SIGNOFF PASS (DRC 314 s, spec 608 s, faults 590 s) and signoff/ota_fd.toml SIGNOFF PASS (DRC 42 s, spec 130 s, fault 6 s). Layout, rules and pytest took about a minute.

That is within the 120-minute limit but 30 minutes over the aim and 20 over the 40-minute bound, and stands in signoff/pending as ci_time. The run before it, on 012e9c1 with three configurations, took 55 minutes. The filter benches cost about the same as there, and the new costs are the drawn ota_fd's configuration and the ota bench of echolp_fd, whose 34 runs now take 78 to 117 s each against 32 to 48 s, 53 minutes of one core, with the extracted ota_fd and 1000 DC iterations. The looser simulator options that would have cut the filter benches to between a quarter and a half of their time points stop runs at iref.

## Simulator options

Before this comparison every configuration used method=gear, reltol=1e-4, chgtol=1e-16 and gmin=1e-15. chgtol=1e-16 was set for the reset counter, whose latches are now rewritten every period and count right under the looser options (doc/failures.md). We ran every filter bench of each product at the four corners, and the benches with mismatch rows (offset, ota, settle) in two samples at ss_cold, under each option set in place of the configuration's (`make options`, copies of the configurations under build/options, on commit 6b2eade with the drawn ota_fd in echolp_fd). The reference is the same runs under the configuration's options. The sets were:

| Set | Options |
|---|---|
| reference | method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15 |
| trap | method=trap reltol=1e-4 chgtol=1e-16 gmin=1e-15 |
| chgtol | method=gear reltol=1e-4 gmin=1e-15 (chgtol at its default of 1e-14) |
| trap_chgtol | method=trap reltol=1e-4 gmin=1e-15 |
| together | method=trap reltol=1e-3 gmin=1e-15 |
| reltol | method=gear reltol=1e-3 chgtol=1e-16 gmin=1e-15 |

A set is taken when every figure that a row judges stays within a tenth of the row's limit width of the reference, at every corner and sample, and every run finishes with the reset opening once. For a row with one bound the width is the reference's distance from it. The settle bench resolves 0.2 mV on a 200 mV step, so reltol=1e-3 was expected to move it, and it did.

### echolp

The table gives, for each row, the largest change from the reference over all corners and samples in units of a tenth of the limit width, with the place where it passes 1. Time points are the accepted time points of every deck run (the model bench, a command bench, is left out), which do not depend on the machine's load. The analysis times of these runs are not compared, because up to 20 runs shared the 8 cores. Table made by benches/options_compare.py from the runs under build/options.

| Row | trap | chgtol | trap_chgtol | together | reltol |
|---|---|---|---|---|---|
| dc_gain | 0.00 | 0.00 | 0.01 | 0.99 | not measured |
| dr | 0.00 | 0.00 | 0.01 | 0.01 | 0.01 |
| dr_stretch | 0.00 | 0.00 | 0.13 | 0.84 | 0.84 |
| f0 | 0.00 | 0.00 | 0.00 | 0.02 | not measured |
| idd | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 |
| model_f0 | 0.01 | 0.00 | 0.01 | 0.06 | 0.01 |
| offset_stretch | 0.01 | 0.00 | 0.01 | 0.01 | 0.00 |
| ota_gain | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ota_gain_mc | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ota_pm | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| passband_tt | 0.00 | 0.00 | 0.00 | 0.17 | 0.00 |
| q | 0.01 | 0.01 | 0.06 | 0.17 | not measured |
| release_ring | 0.06 | 0.00 | 0.07 | 0.12 | not measured |
| reset_once | 0.00 | 0.00 | 0.00 | 0.00 | not measured |
| settle | 0.07 | 0.00 | 0.07 | 1.13 (ff_hot) | 0.04 |
| settle_mc | 0.01 | 0.00 | 0.01 | 0.04 | not measured |
| Time points | 0.74 of the reference | 0.41 of the reference | 0.28 of the reference | 0.14 of the reference | 0.28 of the reference |
| Verdict | within | within | within | over: settle | 22 values not measured |

Under reltol=1e-3 the step at tt stopped with "timestep too small" at iref at 1.14 ms, and so did settle's first mismatch sample at 0.85 us. Under reltol=1e-3 with method=trap and the default chgtol (together) every run finished, but settle at ff_hot moved from 9.31 to 11.01 us.

### echolp_fd

Every looser set stopped some runs of echolp_fd with "timestep too small" at iref, so none is taken, and echolp_fd keeps the reference options. The trap, chgtol and reltol runs were ended early once their stops were seen. Time points compare the finished runs with the same runs of the reference.

| Set | Runs finished | Runs stopped at iref | Time points of the finished runs |
|---|---|---|---|
| trap | 15 | 1 (offset, sample 2) | 0.75 |
| chgtol | 23 | 5 (sine at tt, ss_cold and ss_hot, step at ss_cold, offset sample 1) | 0.46 |
| trap_chgtol | 27 | 13 (step, sine, settle, idd, offset and release runs) | 0.33 |
| together | 32 | 8 | 0.17 |
| reltol | 6 | 9 | 0.34 |

The reference finished all 40 runs. Where the looser sets finished, they stayed near the reference: under trap_chgtol settle read 10.34, 11.55 and 8.74 us at ss_cold, ss_hot and ff_hot against 10.33, 11.54 and 8.72 us. A plain 0.6 pF capacitor in place of the benches' MIM unit at iref let one stopped run finish, and a second pass with it (build/options2) still stopped runs under chgtol and trap_chgtol (doc/failures.md, "Time step stops at iref under looser simulator options").

### Behavioural input

The step of echolp with its input from an E source at fs, 1.08 V, 0 C (benches/options/behavioural_step.sp, `make options-behavioural`), the deck that once stopped at the power-down release, ran to its end under every set, with f0 1439.9 to 1440.1 Hz, Q 18.99 to 19.06 and the reset opening once at 259.51 us. It no longer stops under the reference options either.

### Choice

trap_chgtol was the best set for echolp: it moved no row by more than 0.13 of a tenth of the limit width (the stretch dynamic range, whose reference is 0.08 dB from its bound) and took 0.28 of the reference's time points, and clkgen_block counts right under it at the four corners (rst_periods 4.3012 to 4.3025, and 4.0014 to 4.0027 with pd falling near a clock edge, schematic, build/tolerance/clkgen-trap_chgtol). echolp took it for one clean-clone run (commit da20221, 42 minutes, echolp on two cores and echolp_fd on six), and there settle's mismatch sample 24 at ss_cold, which the study had not run, stopped with "timestep too small" at iref at 107.0 us. That run also found one ota sample of echolp_fd on the transient operating point, since mended (doc/failures.md), and ended with exit status 2. No set is therefore taken, and both products keep the reference options, under which every run of the study and of CI finished. reltol=1e-3 is used nowhere, so the stop of echolp's step at ss_cold under it, which stood in signoff/pending, no longer concerns a configuration. The stops at iref are not understood (doc/failures.md), and the CI time stays over its aim until they are.

## Where the time goes

One clock period of echolp_fd was timed before its benches were written, on a 0.45 ms step run at tt (20 us of power-down and seven periods, `rusage all`, schematic cells, other runs on the machine): 71.6 s against 54.4 s for echolp with its extracted OTA, or 9.7 s and 7.4 s a period. The fully differential filter has 2394 circuit equations against 1594, but both runs took about 13,300 time points, 4,000 of them rejected, and 43,000 iterations, and device evaluation took 87% and 89% of the time. The cost follows the clock edges, not the size of the circuit, so echolp_fd costs about 1.3 times echolp and not twice.

A whole 4 ms step of echolp at tt took 113,119 time points (79,087 accepted, 34,032 rejected) and 365,901 iterations in 419 s, of which 377 s were device evaluation, 20 s factoring and 6 s solving.

The windows were cut, not the options:

- step and offset stop 21 samples after the step and after the reset opens (2.3 ms and 1.6 ms, from 4 ms and 3 ms), one more sample than the ring fit takes. On the transistors at tt the shorter step moved f0 by 0.002 Hz and Q by 0.0005, and the shorter offset window moved the offset by 0.0001 mV at tt and in two mismatch samples at ss_cold. tests/test_ringfit_window.py fits synthetic rings at these windows, with drifts and sample noise, and holds f0 and Q within a tenth of their limits.
- The options were kept, first because method=trap and reltol=1e-3 let the old reset counter open early, and now because the looser options stop runs at iref (the next section).

## Benches

Times of single runs in the clean-clone run on commit 81f3112, made by benches/run_times.py from the run folders. CPU is ngspice's own analysis time of the run (`rusage time`), and wall is the time from the run's command file to the last file that it wrote. The model bench and ota_block are commands or decks that print no analysis time, so only their wall time is given. Faults are not in the tables.

### echolp

| Bench | Runs | CPU, each (s) | CPU, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| settle | 34 | 63 to 93 | 40.3 | 64 to 96 | 41.2 |
| offset | 10 | 172 to 181 | 29.4 | 173 to 182 | 29.6 |
| model | 4 | not printed | not printed | 343 to 410 | 25.2 |
| step | 4 | 296 to 303 | 20.0 | 298 to 304 | 20.1 |
| sine | 1 | 812 to 812 | 13.5 | 814 to 814 | 13.6 |
| clkgen_block | 4 | 49 to 59 | 3.6 | 100 to 114 | 7.1 |
| idd | 1 | 128 to 128 | 2.1 | 129 to 129 | 2.1 |
| ota | 34 | 2 to 4 | 1.5 | 10 to 18 | 6.7 |

### echolp_fd

| Bench | Runs | CPU, each (s) | CPU, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| settle | 34 | 86 to 125 | 57.2 | 88 to 127 | 58.2 |
| offset | 10 | 235 to 279 | 41.8 | 236 to 281 | 42.0 |
| step | 4 | 396 to 419 | 27.3 | 399 to 421 | 27.4 |
| release | 8 | 135 to 155 | 19.4 | 136 to 156 | 19.6 |
| sine | 1 | 1126 to 1126 | 18.8 | 1129 to 1129 | 18.8 |
| ota | 34 | 17 to 28 | 12.8 | 78 to 117 | 52.9 |
| idd | 1 | 219 to 219 | 3.7 | 220 to 220 | 3.7 |

### ota

| Bench | Runs | CPU, each (s) | CPU, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| ota_block | 4 | not printed | not printed | 146 to 435 | 17.7 |

### ota_fd

| Bench | Runs | CPU, each (s) | CPU, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| ota_block | 4 | not printed | not printed | 35 to 78 | 3.9 |

Together the filter benches cost about 317 CPU minutes of ngspice, with the model bench counted by its wall time, and the faults add about 25.
