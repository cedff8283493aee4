# echolp datasheet

echolp is a micropower switched-capacitor second-order low-pass filter for the sensing channel of an implantable pacemaker, on IHP SG13G2. It places a pole pair at 1440 Hz with Q = 19.2 for a 16384 Hz clock and passes DC with a gain of 1. It is the two-integrator loop of Vittoz ("Micropower Switched-Capacitor Circuits", section 6) built from two weak-inversion folded-cascode OTAs, a cascode bias mirror, a non-overlapping clock generator with a counted reset release, complementary switches and 565 cap_cmim units of 7 x 7 um. Every block is transistors. The filter needs no logic beyond the transistor clock generator (cells/clkgen.spice), so there is no RTL, logic bench or digital flow.

The output vout is sampled by the ADC at the end of p2, once a clock period. After power-down the integrators are held reset for four counted periods and released just before a p1, so the filter starts from a defined state.

## Operating conditions

| Quantity | Value |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| clock clk | 16384 Hz, 50 % duty, CMOS levels |
| reference iref | 100 nA drawn from vdd |
| analog ground vag | vdd / 2, from a source of about 1 kOhm |
| output load | 2 pF (the ADC's sampling capacitor) |
| process corners judged | tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 70 C), ff_hot (1.32 V, 70 C); capacitors and resistors at their worst (wcs) at the slow corners and best (bcs) at ff_hot |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | input | signal around vag, from the previous stage |
| vout | output | to the ADC, sampled at the end of p2 |
| vag | input | mid-rail analog ground |
| iref | input | 100 nA bias reference |
| clk | input | 16384 Hz clock |
| pd | input | power-down, active high |

## Figures

Corners are given in the order tt, ss_cold, ss_hot, ff_hot. "Extracted OTA" means the filter with the drawn OTA from its extraction (parallel fingers merged) and the bias, clkgen and tgate cells from their schematics with estimated wire loads; signoff labels such rows "met on the schematic". "CI, commit 8808d0e" is a run of .ci/run (`make test`) on a clean clone with an empty HOME, which ended SIGNOFF PASS for both configurations. With the planted cascode fault the same run read dr 59.14, 62.35, 57.19 and 49.42 dB, so the dr row failed at ff_hot and the fault was caught.

| Figure | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| f0 from the step response | 1396.8 to 1483.2 Hz | 1440.1, 1440.1, 1440.0, 1439.9 Hz | all four | extracted OTA | CI, commit 8808d0e |
| Q from the step response | 17.28 to 21.12 | 19.07, 19.06, 19.02, 19.04 | all four | extracted OTA | CI, commit 8808d0e |
| DC gain from the step response | -0.25 to 0.25 dB | 0.0000, -0.0001, -0.0001, 0.0009 dB | all four | extracted OTA | CI, commit 8808d0e |
| gain of a 200 Hz sine | -0.33 to 0.67 dB | 0.173 dB | tt | extracted OTA | CI, commit 8808d0e |
| OTA DC gain, worse OTA | at least 64 dB | 75.2, 74.6, 73.2, 75.4 dB | all four | extracted OTA | CI, commit 8808d0e |
| OTA phase margin, worst OTA and phase | at least 60 deg | 71.3, 73.3, 72.5, 68.7 deg | all four | extracted OTA | CI, commit 8808d0e |
| settling of a 200 mV step to 0.1 %, slower OTA | at most 15 us | 8.83, 10.05, 11.42, 9.31 us | all four | extracted OTA | CI, commit 8808d0e |
| supply current, iref included | at most 8 uA | 6.87 uA | tt | extracted OTA | CI, commit 8808d0e |
| OTA DC gain, 30 mismatch samples | at least 64 dB in each | 73.36 to 75.10 dB | ss_cold | extracted OTA | CI, commit 8808d0e |
| settling, 30 mismatch samples | at most 15 us in each | 9.77 to 10.60 us | ss_cold | extracted OTA | CI, commit 8808d0e |
| ring after the reset opens | at most 10 mV | 2.92, 4.70, 2.56, 0.38 mV | all four | extracted OTA | CI, commit 8808d0e |
| output offset before trim, stretch | -10 to 10 mV, mean and 3 sigma | -1.80 to 5.98 mV, 10 samples | ss_cold | extracted OTA | CI, commit 8808d0e |
| dynamic range | at least 56 dB | 62.37, 63.12, 61.92, 61.38 dB | all four | model | CI, commit 8808d0e |
| dynamic range, stretch | at least 62 dB | met at tt and ss_cold, missed at ss_hot and ff_hot (as above) | all four | model | CI, commit 8808d0e |
| model f0 against the transistor step | -1 to 1 % | 0.003, 0.002, 0.003, 0.016 % | all four | model and extracted OTA | CI, commit 8808d0e |
| 1 %-THD amplitude at 200 Hz, 1.08 V (the smaller of model and stage) | | 0.453, 0.457, 0.444, 0.446 V | all four | model | CI, commit 8808d0e |
| output noise, 1 Hz to 8192 Hz (estimate from .noise plus kT/C) | | 243.6, 225.8, 251.5, 269.2 uV rms | all four | model | CI, commit 8808d0e |
| OTA excess noise factor gamma | | 3.59, 3.68, 3.63, 3.50 | all four | extracted OTA, .noise | CI, commit 8808d0e |
| drawn OTA gain, OTA alone | at least 64 dB | 75.65, 74.76, 73.36, 76.14 dB | all four | extracted layout | CI, commit 8808d0e, signoff/ota.toml |
| drawn OTA DRC and LVS | clean, match | no violation, 21 devices and 6 ports match | | extracted layout | CI, commit 8808d0e, signoff/ota.toml |
| drawn OTA area and wiring | | 10754 um2, 914 fF | | layout | CI, commit 8808d0e, signoff/ota.toml |

## Model

The model (model/filter.py) is the charge equations of one clock period as a state update, shared with the error budget (model/budget.py, charge_period). Each OTA enters through its static curve, the input error that holds each output voltage, so the same equations give the small-signal poles and the large-signal distortion. Incomplete settling follows the budget's single pole with slewing, and capacitor mismatch is drawn per unit instance.

Its command bench (`model`, model/bench.py) takes every parameter from block runs at the corner that it is judged at, through the corner's models and the drawn OTA's extraction:

- the static curves of the OTA at OTA1's 250 nA and OTA2's 150 nA, at 1.08 V and at the corner's supply (DC sweep, benches/model/ota_static.sp)
- the OTA's input noise from .noise at 200 nA, fitted as white plus flicker, and the excess factor gamma that the white part implies with the block's gm
- gm, the slew current and the integrator crossover from the OTA block bench (benches/blocks/ota_block.sp)
- the 1 %-THD output amplitude of a 200 Hz sine through an OTA stage at 1.08 V and at the corner's supply (benches/model/ota_sine.sp), printed beside the model's own
- every capacitor of the filter, read from cells/echolp.spice with the corner's cap_cmim area and perimeter terms from the PDK

The transistor f0 that the model is compared with comes from the bench's own 2 ms step of the whole filter at that corner (benches/model/filter_step.sp).

The dynamic range is the 1 %-THD amplitude of a 200 Hz sine at the output over the rms output noise from 1 Hz to 8192 Hz at the corner. The amplitude is taken at 1.08 V and is the smaller of two figures: the model's, with the OTAs' static curves in the charge equations, and the OTA stage's. The static curves hold only the settled error of each phase, so they miss the distortion of an OTA whose cascode is starved, which the stage shows (doc/failures.md). The noise is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. Each switched capacitor adds 2 kT/C a period, each OTA adds its sampled white noise with the measured gamma, and each OTA's flicker noise moves its summing node as a slow offset. Each source reaches vout through its own transfer function.

## Curves

All four plots come from model/plots.py and layout/render.py (`make plots`) at tt, with the drawn OTA extracted. The step and sine benches ran on commit b6e4140 and the model bench on the code of commit 8808d0e. The cells and the step and sine decks are the same in both.

![Step response](step.png)

The step response of the whole filter to a 100 mV input step, sampled at the end of each p2, against the ideal z-domain response of the designed ratios. From the step bench at tt (`make plots`).

![Gain](gain.png)

The model's gain against frequency at tt, with the transistor points at 200 Hz (sine bench) and at f0 (the gain that the step fit's f0 and Q imply). From the model bench, the sine bench and the step bench at tt (`make plots`).

![Output noise](noise.png)

The model's estimate of the output noise density at tt and its largest sources. From the model bench at tt (`make plots`).

![OTA layout](ota_layout.png)

The drawn OTA core, 10754 um2, with a common-centroid input pair, dummies and substrate ties. Rendered from build/layout/ota.gds (`make plots`).

## Yield

`make yield` runs the model's blocks on 30 fixed-seed MOS mismatch samples at each corner and takes each through the model under ten draws of capacitor mismatch. In the run on commit 5e886a5 (45 minutes on six cores) every binding row that the model estimates held in all 300 cases at every corner, dr at 61.05 dB worst (ff_hot). The stretch dynamic range held in 97.7 % of the cases at tt, all at ss_cold, 22.3 % at ss_hot and none at ff_hot. The table is in doc/yield.md, with the rows that the model does not estimate.

## Not covered

- The fully differential version, echolp_fd, is a product of its own with its own configuration; this datasheet covers echolp alone.
- idd, ota_pm, release_ring and the offset are judged on transistors only. The model does not estimate them.
- The settling figure of the model is its single-pole-and-slew prediction, which the settle bench has measured 1.3 to 1.9 times longer (doc/budget.md).
