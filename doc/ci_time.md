# CI time

CI runs `make test` on 8 cores, with one ngspice thread a run. It draws both OTA cores, runs the rule script on them and pytest, then runs the four configurations side by side: signoff/ota.toml and signoff/ota_fd.toml with one run at a time each, signoff/echolp_fd.toml with six and signoff/echolp.toml with five, thirteen runs on the eight cores while the OTAs' configurations last. The aim is 30 minutes, the bound 40 minutes and the limit 120 minutes.

## Whole run

The latest run of .ci/run on a clean clone with an empty HOME was on commit db1c636 (gear with chgtol=1e-16, the breakpoints, the mended clkgen and both kept ota operating points). It took 115 minutes (1:54:55 by /usr/bin/time) and exited with status 2. signoff/echolp.toml, signoff/ota.toml and signoff/ota_fd.toml ended SIGNOFF PASS with every planted fault caught, and signoff/echolp_fd.toml ended SIGNOFF FAIL on one item: its 6 ms sine at tt had not finished after its 45-minute time-out, so passband_tt gave no value. Every other item of echolp_fd passed, its two faults among them. Other simulation jobs of the project (a yield run, a datasheet run and input common-mode runs, three to eight ngspice processes) shared the eight cores for most of that run, and every run in it read two to three times its usual time; in the run on f137411 the same sine took 24 minutes, and rerun alone on the circuits of db1c636 afterwards it took 16.5 minutes and read 0.173 dB. The sines' time-out is now 90 minutes, and no bench or option changed after that run.

The run's work is what bounds it. /usr/bin/time counted 29,555 s of user and 145 s of system time over the whole of .ci/run, 495 core-minutes. On eight idle cores that is at least 62 minutes, and on two cores at least 248 minutes, twice CI's limit of 120 minutes. The earlier clean-clone runs took 60 minutes (f137411, exit status 0, every configuration SIGNOFF PASS), 61 minutes (739b535) and 51 minutes (2dd3744, before echolp_fd's model bench). Against those runs the kept ota operating points save about 45 core-minutes (section Operating point of the ota benches) and the breakpoints add time points to the clocked runs under gear with chgtol=1e-16 as well (echolp_fd's settle at ss_cold read 13,462 accepted points, where the median of its 31 runs at ss_cold without them was 12,687).

The 40-minute bound is not met, and ci_time stays in signoff/pending. Four approaches have been recorded:

1. Looser simulator options without remedy (method=trap, the default chgtol, reltol=1e-3), compared on every filter bench (section Earlier option study). The best set, trap with the default chgtol, took 0.28 of echolp's time points, and a clean-clone run with it for echolp took 42 minutes (da20221) but stopped a settle sample.
2. The cause of those stops: a Newton iterate goes to nan in a long step at an edge of clkgen's delay stages, and ngspice's OSDI devices start every retry from that iterate (doc/failures.md). xmu=0.4, newtrunc, itl4=40, cshunt=1e-17 and plain capacitors in clkgen each still stopped some of echolp_fd's settle runs at ss_cold.
3. Breakpoints at clkgen's edges with three looser sets (section Looser options with breakpoints): each stopped a run.
4. Cuts that keep every row, corner, sample and option: the OTA block benches' longest step, the kept ota operating points, thirteen runs side by side.

The transient benches already stop where their fits allow (Where the time goes), so the bound needs either a looser option set that never stops or less work a run, and no row, corner or sample is cut.

## Looser options with breakpoints

The earlier comparison (next section) found that every looser set stopped runs at iref, and the stops were traced to long steps across the edges of clkgen's small delay nodes (doc/failures.md, "Time step stops at iref under looser simulator options"). Breakpoint sources in the bench frame (benches/breakpoints.sp) now hold the step at 25 ns or less from 40 to 340 ns after every clk edge and after the pd release, and at 10 ns through the supply ramp. With them, three looser sets were run on the mended clkgen and the extracted OTAs, each against the validation set (every bench of both configurations as CI runs them, the 30 settle samples of both products at ss_hot and at tt, `make crossings` and `make counter-options`), in which no run may stop. Each was given up at its first stop:

| Attempt | Options (each with reltol=1e-4, gmin=1e-15) | Runs | Stopped |
|---|---|---|---|
| 1 | trap, default chgtol, ramp breakpoints 20 ns apart (commit 372ad3d) | echolp_fd settle at ss_cold, 30 samples and the nominal run: 31 | 1: sample 21 at 0.968 us, in the supply ramp |
| 2 | trap, default chgtol (commit 9083f41) | clean-clone .ci/run, ended at the stop: 83 of echolp's and 55 of echolp_fd's runs finished; `make crossings`: 55; echolp's settle at ss_hot: 28 of 31 finished | 1: echolp's offset sample 3 at ss_cold, at 412.2 us, 0.2 us after a clk edge |
| 3 | gear, default chgtol (commit e950841) | clean-clone .ci/run, ended at the stop: 13 filter runs finished; clkgen_block at the four corners: 4 | 1: echolp_fd's step at tt, at 1083.5 us, 0.14 us after a clk edge |

Attempts 2 and 3 stopped inside a breakpoint window, where the step was already 25 ns or less. The stop comes from the exact sequence of steps, so a set that finishes a sample of runs is no proof that it finishes the rest. Hand reruns of the stopped deck of attempt 2 ran through under gear with the default chgtol, under trap with chgtol=1e-15 or trtol=1, and with corners every 10 ns in the windows, and attempt 3 then stopped elsewhere. No looser set is taken, both products keep gear with chgtol=1e-16, under which no run of any sign-off run has stopped, and the breakpoints stay in the frame. The time points of the stopped sets, where their runs finished, were about half of the reference's for settle and a third for the step (the reruns above and the step and settle runs quoted in doc/failures.md).

## Earlier option study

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

trap_chgtol was the best set for echolp: it moved no row by more than 0.13 of a tenth of the limit width (the stretch dynamic range, whose reference is 0.08 dB from its bound) and took 0.28 of the reference's time points, and clkgen_block counts right under it at the four corners (rst_periods 4.3012 to 4.3025, and 4.0014 to 4.0027 with pd falling near a clock edge, schematic, build/tolerance/clkgen-trap_chgtol). echolp took it for one clean-clone run (commit da20221, 42 minutes, echolp on two cores and echolp_fd on six), and there settle's mismatch sample 24 at ss_cold, which the study had not run, stopped with "timestep too small" at iref at 107.0 us. That run also found one ota sample of echolp_fd on the transient operating point, since mended (doc/failures.md), and ended with exit status 2. No set is therefore taken, and both products keep the reference options, under which every run of the study and of CI finished. reltol=1e-3 is used nowhere, so the stop of echolp's step at ss_cold under it, which stood in signoff/pending, no longer concerns a configuration. The stops were later traced to a nan in a Newton iterate from which ngspice's OSDI devices do not recover (doc/failures.md, and approach 2 above).

## Where the time goes

One clock period of echolp_fd was timed before its benches were written, on a 0.45 ms step run at tt (20 us of power-down and seven periods, `rusage all`, schematic cells, other runs on the machine): 71.6 s against 54.4 s for echolp with its extracted OTA, or 9.7 s and 7.4 s a period. The fully differential filter has 2394 circuit equations against 1594, but both runs took about 13,300 time points, 4,000 of them rejected, and 43,000 iterations, and device evaluation took 87% and 89% of the time. The cost follows the clock edges, not the size of the circuit, so echolp_fd costs about 1.3 times echolp and not twice.

A whole 4 ms step of echolp at tt took 113,119 time points (79,087 accepted, 34,032 rejected) and 365,901 iterations in 419 s, of which 377 s were device evaluation, 20 s factoring and 6 s solving.

The windows were cut, not the options:

- step and offset stop 21 samples after the step and after the reset opens (2.3 ms and 1.6 ms, from 4 ms and 3 ms), one more sample than the ring fit takes. On the transistors at tt the shorter step moved f0 by 0.002 Hz and Q by 0.0005, and the shorter offset window moved the offset by 0.0001 mV at tt and in two mismatch samples at ss_cold. tests/test_ringfit_window.py fits synthetic rings at these windows, with drifts and sample noise, and holds f0 and Q within a tenth of their limits.
- The options were kept, first because method=trap and reltol=1e-3 let the old reset counter open early, and now because the looser options stop runs at iref (the next section).

## Benches

Times of single runs in the clean-clone run on commit db1c636, made by benches/run_times.py from the run folders. Analysis is ngspice's own analysis time of the run (`rusage time`), and wall is the time from the run's command file to the last file that it wrote. Both are elapsed times, so with other jobs on the machine every run here reads two to three times longer than on a core of its own: the sum of the wall column over the four configurations is 1041 core-minutes against the 495 core-minutes of CPU time that the whole run used. The model bench and ota_block are commands or decks that print no analysis time, and the ota benches reset their circuit between analyses, so their analysis time covers only the last part. Faults (20 runs, 114 core-minutes of wall time) are not in the tables. echolp_fd's sine row is the run that the time-out ended.

### echolp

| Bench | Runs | Analysis, each (s) | Analysis, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| settle | 34 | 186 to 266 | 121.7 | 190 to 272 | 123.9 |
| offset | 10 | 520 to 604 | 93.3 | 524 to 607 | 93.9 |
| step | 4 | 1294 to 1376 | 89.1 | 1301 to 1380 | 89.5 |
| model | 4 | not printed | not printed | 837 to 918 | 58.3 |
| sine | 1 | 2588 to 2588 | 43.1 | 2594 to 2594 | 43.2 |
| clkgen_block | 4 | 107 to 125 | 7.6 | 245 to 267 | 16.9 |
| idd | 1 | 402 to 402 | 6.7 | 405 to 405 | 6.7 |
| ota | 34 | 0 to 1 | 0.3 | 12 to 28 | 9.1 |

### echolp_fd

| Bench | Runs | Analysis, each (s) | Analysis, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| settle | 34 | 187 to 523 | 177.3 | 190 to 529 | 179.9 |
| offset | 10 | 592 to 832 | 123.4 | 596 to 836 | 124.1 |
| step | 4 | 1711 to 1747 | 115.1 | 1715 to 1753 | 115.5 |
| model | 4 | not printed | not printed | 1010 to 1109 | 69.9 |
| release | 8 | 213 to 361 | 38.8 | 216 to 364 | 39.3 |
| idd | 1 | 553 to 553 | 9.2 | 555 to 555 | 9.2 |
| ota | 34 | 1 to 4 | 1.2 | 31 to 68 | 22.4 |
| sine | 1 | stopped by the time-out | | 2700 | 45.0 |

### ota

| Bench | Runs | Analysis, each (s) | Analysis, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| ota_block | 4 | not printed | not printed | 253 to 760 | 32.0 |

### ota_fd

| Bench | Runs | Analysis, each (s) | Analysis, all (min) | Wall, each (s) | Wall, all (min) |
|---|---|---|---|---|---|
| ota_block | 4 | not printed | not printed | 68 to 132 | 7.2 |

## Operating point of the ota benches

ngspice sets the circuit up again for every analysis, so each ac analysis of an ota bench solved its held configuration's operating point from scratch. echolp's bench (benches/ota.sp) now solves it once a configuration with op, by the same Newton attempt and gmin stepping as before, and hands it to the configuration's four ac analyses as nodesets on every node that no source holds. Each ac analysis then converges by Newton in five iterations. The values go through alterparam, whose `$&` substitution prints 6 digits, as whole 10 uV steps plus a fraction, to 1e-11 V.

We ran echolp's ota bench before the change (commit 2aa519c) and after it (commit 6d1645d) with the extracted OTA and bias and tgate from their schematics:

- `signoff sim signoff/echolp.toml ota --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 1` (output build/ref-se before, build/new-se after)
- `signoff sim signoff/echolp.toml ota --corner ss_cold --samples 30`, with -j 1 before and -j 2 after (build/ref-se-mc, build/new-se-mc)

Every figure that loop_post.py prints stayed within 1e-5 dB and 4e-6 deg in all 35 runs, the four corners, the nominal ss_cold run and the 30 samples. Mismatch sample 12 at ss_cold converged.

The analysis time that the deck prints covers only the last configuration, because `reset` starts a new circuit with its own counters, so the ota rows of the tables above understate it. The counts below cover all four configurations. They come from `ngspice -b` on the run decks of the corner runs with `rusage all` added before every `reset` and at the end, one run at a time while other runs shared the machine.

| Corner | Iterations, before | Iterations, after | Analysis (s), before | Analysis (s), after | Elapsed (s), before | Elapsed (s), after |
|---|---|---|---|---|---|---|
| tt | 15,840 | 4,040 | 9.1 | 2.9 | 10.7 | 5.4 |
| ss_cold | 21,316 | 5,409 | 12.1 | 4.0 | 13.5 | 6.7 |
| ss_hot | 16,520 | 4,210 | 9.6 | 3.0 | 11.0 | 5.4 |
| ff_hot | 15,212 | 3,883 | 10.7 | 3.0 | 12.3 | 5.5 |

Each configuration's op takes 1,218 to 1,446 iterations at ss_cold, and its four ac analyses 20 together. The wall times of the signoff runs, from benches/run_times.py:

| Runs | Wall each (s), before | Wall each (s), after | Wall all (min), before | Wall all (min), after |
|---|---|---|---|---|
| four corners | 10 to 26 | 5 to 15 | 1.4 | 0.6 |
| ss_cold, nominal and 30 samples | 10 to 40 | 5 to 8 | 11.6 | 3.0 |

echolp_fd's bench (benches/fd/ota.sp) keeps its operating point the same way, and its ac analyses take reltol=1e-3 and Newton first for their own solve from the kept point. Its 1 Gohm servos leave OTA1's differential output ill-conditioned, and at reltol=1e-4, from nodesets to 17 digits, Newton walked each output of OTA1 0.5 mV away from the kept point in the p1 configuration at ss_cold. With the same signoff commands on signoff/echolp_fd.toml a corner run took 5,052 to 8,816 iterations instead of 44,028 to 77,904, and the 31 runs at ss_cold 7.0 minutes of wall time instead of 54.0. The op figures did not change, and op_transient stayed 0 in every run. Phase margins moved by up to 2.06e-3 deg (pm_p1_2 in sample 9, and 1.41e-3 deg in sample 11) and gains by up to 4e-4 dB, far inside a tenth of any row's limit width (1.3 deg for the phase margin, 1 dB for the gain).

The reference figures carry noise of that size. Rerun by `ngspice -b` on its run deck with only the gmin stepping factor changed from 10 to 10.5 (`.option gminfactor=10.5`), sample 9 of the reference read a phase margin 3.3e-3 deg, a gain 3.8e-4 dB and an output common mode 2.1e-3 mV away, and the nominal ss_cold run a phase margin 2.2e-3 deg away.
