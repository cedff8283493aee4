# echolp and echolp_fd datasheet

echolp is a micropower switched-capacitor second-order low-pass filter for the sensing channel of an implantable pacemaker, on IHP SG13G2. It places a pole pair at 1440 Hz with Q = 19.2 for a 16384 Hz clock and passes DC with a gain of 1. It is the two-integrator loop of Vittoz ("Micropower Switched-Capacitor Circuits", section 6) built from two weak-inversion folded-cascode OTAs, a cascode bias mirror, a non-overlapping clock generator with a counted reset release, complementary switches and 565 cap_cmim units of 7 x 7 um. echolp_fd is the fully differential version of the same filter: each side carries the same capacitors, both OTAs are fully differential (ota_fd) and each has a switched-capacitor common-mode feedback (cmfb). Every block of both products is transistors, and neither needs logic beyond the transistor clock generator (cells/clkgen.spice).

The outputs are sampled by the ADC at the end of p2, once a clock period. After power-down the integrators are held reset for four counted periods and released just before a p1, so the filter starts from a defined state. echolp_fd ties its outputs to vag and precharges its common-mode control nodes before the reset opens.

## Operating conditions

| Quantity | Value |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| clock clk | 16384 Hz, 50 % duty, CMOS levels |
| reference iref | 100 nA drawn from vdd |
| analog ground vag | vdd / 2, from a source of about 1 kOhm; the common-mode reference of echolp_fd |
| output load | 2 pF on each output (the ADC's sampling capacitor) |
| process corners judged | tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 70 C), ff_hot (1.32 V, 70 C); capacitors and resistors at their worst (wcs) at the slow corners and best (bcs) at ff_hot |

## Ports

| Port | echolp | echolp_fd | Function |
|---|---|---|---|
| vdd, vss | supply | supply | 1.08 to 1.32 V |
| vin | input | | signal around vag, from the previous stage |
| vinp, vinn | | input | differential signal around vag |
| vout | output | | to the ADC, sampled at the end of p2 |
| voutp, voutn | | output | to a differential ADC, sampled at the end of p2 |
| vag | input | input | mid-rail analog ground |
| iref | input | input | 100 nA bias reference |
| clk | input | input | 16384 Hz clock |
| pd | input | input | power-down, active high |

## Figures

Corners are given in the order tt, ss_cold, ss_hot, ff_hot. "Extracted OTA" means the filter with its drawn OTAs from their extraction (parallel fingers merged) and the other cells (bias, clkgen, tgate, and cmfb in echolp_fd) from their schematics with estimated wire loads; signoff labels such rows "met on the schematic". Unless a row says otherwise, every figure comes from the clean-clone run of .ci/run (`make test` with an empty HOME) on commit db1c636, in which signoff/echolp.toml, signoff/ota.toml and signoff/ota_fd.toml ended SIGNOFF PASS and every item of signoff/echolp_fd.toml passed but passband_tt, whose 6 ms sine passed its 45-minute time-out while other simulation jobs shared the machine. echolp_fd's sine gain comes from the same sine rerun alone on the same commit (`signoff sim signoff/echolp_fd.toml sine --corner tt`). The mismatch rows run 30 samples at ss_cold, the offset 10. The README lists every own row of both configurations.

| Figure | Limit | echolp | echolp_fd | Source |
|---|---|---|---|---|
| f0 from the step response | 1396.8 to 1483.2 Hz | 1440.1, 1440.1, 1440.0, 1439.9 Hz | 1440.1, 1440.1, 1440.0, 1439.9 Hz | extracted OTA |
| Q from the step response | 17.28 to 21.12 | 19.08, 19.05, 19.02, 19.04 | 19.09, 19.08, 19.05, 19.05 | extracted OTA |
| DC gain from the step response | -0.25 to 0.25 dB | 0.0000, 0.0000, -0.0001, 0.0006 dB | 0.0001, 0.0000, 0.0000, 0.0005 dB | extracted OTA |
| gain of a 200 Hz sine | -0.33 to 0.67 dB | 0.173 dB at tt | 0.173 dB at tt | extracted OTA |
| OTA DC gain, worse OTA (differential in echolp_fd) | at least 64 dB | 75.2, 74.6, 73.2, 75.4 dB | 76.6, 75.8, 74.2, 76.6 dB | extracted OTA |
| OTA phase margin, worst OTA and clock phase | at least 60 deg | 71.3, 73.3, 72.5, 68.7 deg | 73.2, 75.4, 74.7, 71.5 deg | extracted OTA |
| common-mode phase margin, worst OTA and phase | at least 60 deg | | 83.8, 84.1, 84.3, 83.6 deg | extracted OTA |
| settling of a 200 mV step on each output to 0.1 %, slower OTA | at most 15 us | 8.83, 10.05, 11.42, 9.31 us | 9.13, 10.33, 11.54, 8.72 us | extracted OTA |
| supply current, iref included | at most 8 uA | 6.87 uA at tt | 7.29 uA at tt | extracted OTA |
| OTA DC gain, 30 mismatch samples | at least 64 dB in each | 73.36 to 75.10 dB | 73.36 to 76.30 dB | extracted OTA |
| settling, 30 mismatch samples | at most 15 us in each | 9.78 to 10.49 us | 9.85 to 10.70 us | extracted OTA |
| output offset before trim, 10 samples, stretch | -10 to 10 mV, mean and 3 sigma | -4.47 to 7.53 mV | -4.46 to 3.93 mV | extracted OTA |
| ring after the reset opens (echolp_fd: the worse of the two control-node starts) | at most 10 mV | 2.95, 4.70, 2.57, 0.33 mV | 0.0048, 0.0037, 0.0034, 0.0053 mV | extracted OTA |
| output common mode when the reset opens | -20 to 20 mV | | 4.44, 3.21, 4.32, 4.26 mV | extracted OTA |
| dynamic range (1 %-THD 200 Hz amplitude at 1.08 V over the noise from 1 Hz to 8192 Hz) | at least 56 dB | 62.37, 63.12, 61.92, 61.38 dB | 67.10, 67.88, 66.74, 66.10 dB | model |
| dynamic range, stretch | at least 62 dB | missed at ss_hot and ff_hot | met at every corner | model |
| model f0 against the transistor step | -1 to 1 % | 0.003, 0.002, 0.003, 0.015 % | 0.004, 0.002, 0.002, 0.016 % | model and extracted OTA |
| 1 %-THD amplitude at 200 Hz, 1.08 V (differential in echolp_fd) | | 0.453, 0.457, 0.444, 0.446 V | 0.925, 0.932, 0.913, 0.917 V | model |
| output noise, 1 Hz to 8192 Hz (estimate from .noise plus kT/C) | | 243.6, 225.8, 251.5, 269.2 uV rms | 288.8, 265.9, 297.1, 321.2 uV rms, differential | model |
| OTA excess noise factor gamma | | 3.59, 3.68, 3.63, 3.50 | 3.69, 3.77, 3.73, 3.61 | extracted OTA, .noise |
| drawn OTA gain, OTA alone | at least 64 dB | 75.65, 74.76, 73.36, 76.14 dB | 76.85, 76.02, 74.50, 77.22 dB | extracted layout |
| drawn OTA DRC and LVS | clean, match | no violation, 21 devices and 6 ports | no violation, 28 devices and 9 ports | extracted layout |
| drawn OTA area and wiring | | 10754 um2, 914 fF | 13067 um2, 1258 fF | layout |

The 1 %-THD amplitude of echolp_fd is differential, twice the swing of each output, so the same capacitors give it about 5 dB more dynamic range than echolp against 1.5 dB more noise.

The planted faults were each caught in the run on db1c636: the cascode swing fault of echolp failed dr (49.42 dB at ff_hot), the two ota faults failed ota_gain and LVS, the ota_fd layout fault failed LVS, the common-mode control fault of echolp_fd failed release_cm and its model fault (arrays netlisted with 0.7 um units) failed dr (48.51 to 50.43 dB).

## Integration figures

These come from `make datasheet-runs` (benches/datasheet/, build/datasheet), one run of three transients for each product at each corner, on the circuits of commit c24634c with the drawn OTAs extracted. Corners are in the order tt, ss_cold, ss_hot, ff_hot.

| Figure | echolp | echolp_fd |
|---|---|---|
| supply current in power-down, iref included | 103.6, 100.4, 103.7, 181.0 nA | 105.7, 100.7, 104.4, 200.9 nA |
| vdd pin current in power-down, iref excluded | 3.6, 0.4, 3.7, 81.0 nA | 5.7, 0.7, 4.5, 100.9 nA |
| wake-up to within 0.2 mV, input at vag (fit) | 9.27, 11.23, 8.66, 1.83 ms | 0.30 ms at every corner |
| wake-up to within 0.2 mV, 100 mV input applied before the release (fit) | 26.67, 26.67, 26.55, 26.55 ms | 26.61, 26.61, 26.55, 26.55 ms |
| sampled input capacitance (echolp_fd: each side) | 6.27, 6.88, 6.88, 5.68 pF | 6.26, 6.85, 6.86, 5.67 pF |
| input array in the netlist, with the corner's cap_cmim terms | 6.19, 6.80, 6.80, 5.58 pF | the same on each side |
| equivalent input resistance at 16384 Hz (echolp_fd: differential) | 9.74, 8.88, 8.88, 10.74 MOhm | 19.52, 17.81, 17.80, 21.53 MOhm |
| output movement for a 100 mV supply step, peak (echolp_fd: differential) | -0.77, -0.62, -0.64, +1.32 mV | +0.077, +0.069, +0.070, -0.085 mV |
| the same, 1.14 ms after the step | +0.34, +0.37, +0.36, -0.03 mV | -0.056, -0.050, -0.051, +0.062 mV |
| common-mode output movement for the supply step, peak and 1.14 ms after | | +0.39, +0.31, +0.41, +0.30 mV |

How they are read:

- The reference current keeps flowing in power-down, through the bias cell's switch to ground, so the supply current in power-down is that of the reference unless it is switched off outside the filter. The pin current is averaged over periods 4 to 12 after pd is asserted, with the clock running. At ff_hot it is leakage of 81 and 101 nA, against under 6 nA at the other corners.
- The wake-up time runs from pd falling until the ring's envelope stays within 0.2 mV of the settled output. The ring of the pole pair decays with a time constant of 2Q / (2 pi f0), about 4.2 ms, so a 100 mV release ring needs some 26 ms, far longer than a transistor run here. The pole pair is therefore fitted on the 21 samples after the reset opens in a transistor run (1439.9 to 1440.1 Hz and Q of 19.02 to 19.09), and the time is computed from the fit. It can be up to about half a ring cycle (0.35 ms) late. With the input at vag echolp rings by its offset (1.66, 2.66, 1.45 and 0.28 mV), while echolp_fd rings by 2 to 3 uV, so its 0.30 ms is the reset opening plus one sample.
- The input capacitance is the average input current over 20 whole periods with the input 100 mV above vag, against the input at vag. It lies 0.7 to 1.8 % above the Cin array, which the wire estimate of the input node and the switch junctions account for. The equivalent resistance is 1 / (C fclk); the differential input of echolp_fd sees both sides in series.
- The supply step moves the vdd pin alone by 100 mV, up at 1.08 and 1.2 V and down at 1.32 V so that the supply stays within its range, 6.5 periods after pd falls, while vag, iref and the clock stay as the bench gives them. The output is compared sample by sample with an identical run without the step, so the release ring cancels. echolp's output still rings at the end of the 1.14 ms window, and echolp_fd's common mode is still moving there (its peak is its end value), so the end values are not settled rejections and the common-mode figure is a lower bound.

## Stopped clock

While the clock is stopped nothing in the filter is refreshed. The switched capacitors stay in the phase that the clock left them in, the integrators hold their charge, and the latches of clkgen's reset counter keep their state as charge on 100 fF that no edge rewrites. Leakage moves all of them. We stopped the clock of each product once for 1 ms with the input at vag, after the filter had settled from its power-down release, held high (in p1, half a period after a sample) in one run and held low (in p2, whose sample is taken only as the clock resumes) in another.

The clock_stop bench (benches/datasheet/echolp_clock_stop.sp and echolp_fd_clock_stop.sp) starts as the other datasheet runs do and feeds the clk pin from a clock of its own, through 1 kOhm with 20 ns edges. It is the frame's clock up to the stop, and then one level lasts 1 ms longer than its half period. The clock stops 12.0 ms after pd falls in echolp and 1.6 ms after in echolp_fd. The figures come from `make clock-stop-runs` on commit b8c078b (78 minutes), whose cells, decks and simulator options are those of main at 2c45c30. It ran

- `signoff sim benches/datasheet/echolp.toml clock_stop --corner tt,ff_hot --samples 0 --at stophigh=1,0 --out build/datasheet/clock-stop/echolp -j 2`
- `signoff sim benches/datasheet/echolp_fd.toml clock_stop --corner tt,ff_hot --samples 0 --at stophigh=1,0 --out build/datasheet/clock-stop/echolp_fd -j 2`

These are transistor runs with the drawn OTAs from their extractions and clkgen, bias, tgate and cmfb from their schematics with estimated wire loads, under the configurations' options (method=gear, reltol=1e-4, chgtol=1e-16, gmin=1e-15, with the breakpoints of benches/breakpoints.sp). Each cell gives the clock held high / held low. Movements are against the last sample before the stop.

| Figure | echolp, tt | echolp, ff_hot | echolp_fd, tt | echolp_fd, ff_hot | From |
|---|---|---|---|---|---|
| integrator reset (xdut.rst) | stays open / stays open | stays open / stays open | stays open / stays open | stays open / stays open | extracted OTA |
| highest rst from the stop on | 0.026 / 0.026 mV | 0.051 / 0.051 mV | 0.068 / 0.068 mV | 0.115 / 0.109 mV | extracted OTA |
| counter output latch o4, refreshed and lowest in the stop | 1.200 to 1.157 / 1.200 to 1.156 V | 1.320 to 0.785 / 1.320 to 0.783 V | 1.200 to 1.157 / 1.200 to 1.156 V | 1.320 to 0.785 / 1.320 to 0.783 V | extracted OTA |
| output movement during the stop, largest (echolp_fd: differential) | -0.74 / -0.60 mV | -3.19 / -5.13 mV | -0.004 / -0.004 mV | -0.005 / -0.003 mV | extracted OTA |
| movement of the samples after the stop, largest | +0.76 / +0.75 mV | -7.47 / -5.13 mV | +0.018 / +0.018 mV | +0.023 / +0.021 mV | extracted OTA |
| output back within 0.2 mV of its settled value, after the clock resumes | 5.58 / 5.37 ms | 15.41 / 13.79 ms | 0.03 / 0.00 ms | 0.03 / 0.00 ms | fit of a transistor run, extracted OTA |
| ring after the stop | 0.74 / 0.71 mV | 7.59 / 5.35 mV | 0.018 / 0.019 mV | 0.022 / 0.022 mV | fit of a transistor run, extracted OTA |
| release ring left when the clock stops | 0.105 / 0.107 mV | 0.017 / 0.017 mV | 0.003 / 0.003 mV | 0.002 / 0.002 mV | fit of a transistor run, extracted OTA |
| the stop's own ring, with the release ring carried on taken out | 0.64 / 0.62 mV | 7.61 / 5.36 mV | 0.018 / 0.019 mV | 0.023 / 0.023 mV | fit of a transistor run, extracted OTA |
| the stop's own ring within 0.2 mV, after the clock resumes | 4.97 / 4.76 ms | 15.41 / 13.79 ms | 0.03 / 0.00 ms | 0.03 / 0.00 ms | fit of a transistor run, extracted OTA |
| output common mode about vag, last sample before the stop | | | +5.20 / +5.20 mV | +5.47 / +5.47 mV | extracted OTA |
| common-mode movement during the stop, largest | | | +3.09 / +5.74 mV | -3.97 / +12.46 mV | extracted OTA |
| common-mode movement of the samples after the stop, largest | | | +3.95 / +5.74 mV | -2.71 / +12.46 mV | extracted OTA |
| common-mode movement at the last sample, 1.6 ms after the resume | | | +0.016 / +0.023 mV | +0.001 / +0.050 mV | extracted OTA |
| wall time of the run | 29.4 / 28.9 min | 29.0 / 29.2 min | 9.5 / 9.1 min | 9.9 / 10.0 min | |

How they are read:

- Held high, the counter's masters are open and its slaves and output latches hold. Held low, the slaves are open and the masters and output latches hold. The output latch o4, whose inverters drive rst, holds a 1 once the count is full and leaks towards vss, by 43 mV in the millisecond at tt and from 1.32 to 0.78 V at ff_hot, where it still fell by 70 to 80 mV/ms at the end of the stop (read from the records of the same runs). Its reading inverter switches near vdd/2 (0.66 V at ff_hot), so the reset stayed open in every run, with some 0.12 V to spare at ff_hot. Stops longer than 1 ms were not run.
- Leakage into the summing nodes moves the charge that the integrators hold. echolp's output drifts by 3.2 mV at ff_hot over a stop in p1, and by 0.74 mV at tt. Held low, the output has already moved to its next sample at the start of the stopped p2 and drifts from there. After the resume the disturbed state rings with the pole pair, by 7.6 and 5.4 mV at ff_hot.
- The back time runs from the edge that resumes the clock until the fitted ring's envelope stays within 0.2 mV of the settled output, as for the wake-up time, and can be up to half a ring cycle late. The pole is fitted on the larger ring, before or after the stop, and where neither exceeds 0.2 mV (echolp_fd) the design pole gives the level and the first sample counts. Held high, the first sample after the stop comes half a period after the resuming edge (0.03 ms). Held low, it ends the stopped p2, 0.2 us before the resuming edge, hence 0.00 ms. At ff_hot echolp needs 13.8 to 15.4 ms, because its ring decays with a time constant of about 4.2 ms. The settled output after the stop lies within 10 uV of that before it in every run.
- At tt 0.1 mV of echolp's release ring is left when the clock stops, and it adds to the ring after the stop. With the release ring carried on (fitted on the samples before the stop) taken out, the stop's own ring is 0.64 and 0.62 mV and is back within 0.2 mV 5.0 and 4.8 ms after the resume.
- The two sides of echolp_fd leak alike, so its differential output moves by some 20 uV. These runs have no mismatch, so unequal leakage of the two sides is not covered. Its output common mode moves by up to 12.5 mV (ff_hot, held low), and at the last sample it is within 0.05 mV of its value before the stop.
- The drift of echolp at tt depends on the integration method. An earlier run of the same benches with the clock stopped 8.4 ms after the release, under method=trap with the default chgtol (`make clock-stop-runs` on commit a7d9b74), read -0.25 and -0.22 mV of drift in the stop at tt, a third of the figures above, and -2.97 and -4.90 mV at ff_hot. Its latch figures were the same and its common-mode movements within 4 % of these.

## Simulation options

Every bench of both products runs in ngspice 45 with method=gear, reltol=1e-4, chgtol=1e-16 and gmin=1e-15, one thread a run. Breakpoint sources on nodes of their own (benches/breakpoints.sp) also hold the time step at 25 ns or less from 40 to 340 ns after every clock edge and after the pd release, and at 10 ns through the supply ramp, where clkgen's small delay nodes switch. Under ngspice's default chgtol, with or without the breakpoints and under method=trap as well as gear, runs of both products stopped with "timestep too small", naming iref only because it is the first free node of the matrix: a Newton iterate of a step at an edge of clkgen's delay stages went to nan, and the kit's OSDI transistors restart every shorter retry from that iterate (doc/failures.md, "Time step stops at iref under looser simulator options"). No run has stopped under the options above, and a system deck that simulates the filter should take them. Both ota benches solve each held configuration's operating point once and start its ac analyses from it. echolp_fd's skips the direct Newton attempt of that operating point (noopiter) and allows 1000 iterations for it, and echolp's keeps the direct attempt, without which one mismatch sample failed (doc/failures.md). Any stop voids a run in the sign-off, so a stop cannot pass unseen.

## Model

The model (model/filter.py) is the charge equations of one clock period as a state update, shared with the error budget (model/budget.py, charge_period) and by both products. Each OTA enters through its static curve, the input error that holds each output voltage, so the same equations give the small-signal poles and the large-signal distortion. Incomplete settling follows the budget's single pole with slewing, and capacitor mismatch is drawn per unit instance. echolp_fd is modelled as its differential half circuit: the curves and amplitudes are differential, and the kT/C noise of the two sides adds.

Each product's command bench (`model`, model/bench.py and model/bench_fd.py) takes every parameter from block runs at the corner that it is judged at, through the corner's models and the drawn OTA's extraction:

- the static curves of the OTA at OTA1's 250 nA and OTA2's 150 nA, at 1.08 V and at the corner's supply, with the output common mode of ota_fd held at vag by a servo on its control input (DC sweep, benches/model/ota_static.sp and ota_fd_static.sp)
- the OTA's input noise from .noise at 200 nA, fitted as white plus flicker, and the excess factor gamma that the white part implies with the block's gm
- gm, the slew current and the integrator crossover from the OTA block bench (benches/blocks/ota_block.sp and ota_fd_block.sp)
- the 1 %-THD output amplitude of a 200 Hz sine through an OTA stage at 1.08 V and at the corner's supply (benches/model/ota_sine.sp and ota_fd_sine.sp), printed beside the model's own
- every capacitor of the filter, read from the top netlist (cells/echolp.spice, cells/echolp_fd.spice) with the corner's cap_cmim area and perimeter terms from the PDK

The transistor f0 that the model is compared with comes from the bench's own step of the whole filter at that corner (benches/model/filter_step.sp, 2 ms, and filter_fd_step.sp, 1.7 ms).

The dynamic range is the 1 %-THD amplitude of a 200 Hz sine at the output over the rms output noise from 1 Hz to 8192 Hz at the corner. The amplitude is taken at 1.08 V and is the smaller of two figures: the model's, with the OTAs' static curves in the charge equations, and the OTA stage's. The static curves hold only the settled error of each phase, so they miss the distortion of an OTA whose cascode is starved, which the stage shows (doc/failures.md). The noise is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. Each switched capacitor adds 2 kT/C a period, each OTA adds its sampled white noise with the measured gamma, and each OTA's flicker noise moves its summing node as a slow offset. Each source reaches the output through its own transfer function.

The error budget predicts each OTA's settling from the charge step on its summing node, the slew current in the step's direction and the two slowest modes of both OTA loops. It reads 0.80 to 0.95 of the settle bench at the four corners for both OTAs of both products (doc/budget.md).

## Curves

The echolp plots come from model/plots.py (`make plots`) at tt with the drawn OTA extracted: the step and sine benches ran on commit b6e4140 and the model bench on the code of commit 8808d0e, with the same cells and decks. The echolp_fd plots come from the same script with --differential, from the step, sine and release runs at tt of CI run 2dd3744 and the model run at tt of build/fdmodel-corners (commit e91475a), with the drawn ota_fd extracted.

![Step response](step.png)

The step response of echolp to a 100 mV input step, sampled at the end of each p2, against the ideal z-domain response of the designed ratios.

![Differential step response](fd_step.png)

The differential step response of echolp_fd to a 100 mV differential step, against the same ideal response.

![Gain](gain.png)

The model's gain of echolp against frequency at tt, with the transistor points at 200 Hz (sine bench) and at f0 (the gain that the step fit's f0 and Q imply).

![Differential gain](fd_gain.png)

The same for echolp_fd, differential.

![Output noise](noise.png)

The model's estimate of the output noise density of echolp at tt and its largest sources.

![Differential output noise](fd_noise.png)

The same for echolp_fd, on the differential output. Each switched capacitor's kT/C appears on both sides, so its share is twice that of echolp in power.

![Common-mode release](fd_release.png)

The output common mode of echolp_fd against vag after the power-down release at tt, with both control nodes started at vss and at vdd. Both starts give the same samples, because the precharge sets the control nodes before the ties and the reset open.

![OTA layout](ota_layout.png)

The drawn OTA core of echolp, 10754 um2, with a common-centroid input pair, dummies and substrate ties. Rendered from build/layout/ota.gds (`make plots`).

![ota_fd layout](ota_fd_layout.png)

The drawn ota_fd core of echolp_fd, 13067 um2, with its common-centroid input pair, interleaved sinks and their replica. Rendered from build/layout/ota_fd.gds.

## Yield

`make yield` runs the model's blocks of both products on 30 fixed-seed MOS mismatch samples at each corner and once without mismatch, and takes each sample through the model under ten draws of capacitor mismatch. In the run on commit 4be4c2a (127 minutes on three cores, extracted OTAs) every binding row that the model estimates held in all 300 cases at every corner for both products. The worst dr was 61.05 dB in echolp (ff_hot) and 65.17 dB in echolp_fd (ss_cold). The worst predicted settling was 11.05 us in echolp and 10.16 us in echolp_fd (ss_hot), and in the error budget the settle bench read up to 1.25 times the prediction. echolp's stretch dynamic range held in 98.0 % of the cases at tt, all at ss_cold, 22.0 % at ss_hot and none at ff_hot, and echolp_fd's in every case. These are model estimates, and the tables are in the yield estimate (Yield estimate through the model).

## Not covered

- idd, the phase margins, the release rows and the offset are judged on transistors only. The model does not estimate them.
- The crossings of the specification's ranges (doc/crossings.md) ran on the extracted OTAs and the mended clkgen, but under method=trap with the default chgtol, not the options of the sign-off. echolp_fd's settling samples at ss_hot and its release samples from vdd ran before ota_fd was drawn, on its schematic.
