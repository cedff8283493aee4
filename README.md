# echolp

This repository holds two products on IHP SG13G2, both micropower switched-capacitor second-order low-pass filters for the sensing channel of an implantable pacemaker. They condition heart-signal pulses before the ADC. Their poles sit at 1440 Hz with Q = 19.2 for a 16384 Hz clock, their DC gain is 1, and they run from 1.08 to 1.32 V over 0 to 70 C on a few microamps. Every block is transistors: weak-inversion folded-cascode OTAs, a cascode bias mirror, a non-overlapping clock generator with a counted reset release, complementary switches and cap_cmim unit arrays.

| Product | What it is | Sign-off |
|---|---|---|
| echolp | the single-ended filter, with its OTA core drawn and extracted | signoff/echolp.toml and signoff/ota.toml |
| echolp_fd | the fully differential version: the same loop with every capacitor and switch doubled, two fully differential OTAs and switched-capacitor common-mode feedback. It rejects the supply and electrode common mode of a pacing pulse and doubles the swing at 1.08 V | signoff/echolp_fd.toml and signoff/ota_fd.toml |

# echolp, single-ended

## Block diagram

```
               +----------------- Cfb, switched ---------------------+
               +----------------- Cdamp -----------------------------+
               |                                                     |
               |     +--- C1 ---+                 +--- C2 ---+       |
               |     |          |                 |          |       |
 vin --Cin-----+ x1 -+-[OTA1]---+- v1 --Ccpl-- x2 +-[OTA2]---+-------+-- vout --> ADC (2 pF)
      switched       |          |     switched    |          |
                     +--- rst --+                 +--- rst --+

  clk, pd --> clkgen --> p1, p2, late p1d and p2d, complements, rst
  iref -----> bias ----> 250 nA to OTA1, 150 nA to OTA2, off in power-down
```

The non-inverting inputs of both OTAs sit at vag, and the plates of each switched capacitor go to vag in the phase in which it is not transferring. Summing-node switches take the early phases p1 and p2 and signal-side switches the late ones, so the summing node always opens first. In power-down the OTAs are off, p2 is parked high, the reset is closed and two ties hold v1 and vout at vag, so every node has a DC path. After pd falls, clkgen keeps both integrators reset (each OTA a follower) for four counted clock periods and opens the reset in the gap before a p1, 4.3 periods after a release in mid-period. Its counter's masters take p1 and its slaves p2d, which never overlap, and each latch keeps its state as charge on 100 fF without feedback, rewritten every period, so the count stays right under method=trap, reltol=1e-3 and ngspice's default chgtol as well as under the configuration's options (doc/failures.md). The counter therefore needs the clock to run while pd is low.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | input | signal around vag, from the previous stage |
| vout | output | to the ADC, whose 2 pF sampling capacitor loads it |
| vag | input | mid-rail analog ground |
| iref | input | 100 nA bias reference, drawn from vdd |
| clk | input | 16384 Hz, 50% duty, CMOS levels |
| pd | input | power-down, active high |

## Results

Every figure below comes from the clean-clone run of .ci/run (`make test` with an empty HOME) on commit db1c636, in which signoff/echolp.toml and signoff/ota.toml ended SIGNOFF PASS (doc/ci_time.md gives its time and the one item of echolp_fd that it missed). The filter's benches simulate the drawn OTA from its extraction, with parallel fingers merged (layout/extract.tcl) and the devices named as in the schematic (layout/name_devices.py), and the bias, clkgen and tgate cells from their schematics with estimated wire loads. signoff labels such rows "met on the schematic", because some cells are still schematic. The OTA's own configuration judges the extraction of the drawn cell alone. dr and model_f0 come from the model bench, whose parameters are block runs at the same corner on the same netlists. Corners are given in the order tt, ss_cold, ss_hot, ff_hot. doc/datasheet.md holds the full table and the plots.

| Figure | Limit | Value | Corner | From |
|---|---|---|---|---|
| f0 from the step response | 1396.8 to 1483.2 Hz | 1440.1, 1440.1, 1440.0, 1439.9 Hz | all four | extracted OTA |
| Q from the step response | 17.28 to 21.12 | 19.08, 19.05, 19.02, 19.04 | all four | extracted OTA |
| DC gain from the step response | -0.25 to 0.25 dB | 0.0000, 0.0000, -0.0001, 0.0006 dB | all four | extracted OTA |
| gain of a 200 Hz sine | -0.33 to 0.67 dB | 0.173 dB | tt | extracted OTA |
| OTA DC gain, worse OTA | at least 64 dB | 75.2, 74.6, 73.2, 75.4 dB | all four | extracted OTA |
| OTA phase margin, worst OTA and phase | at least 60 deg | 71.3, 73.3, 72.5, 68.7 deg | all four | extracted OTA |
| settling of a 200 mV step to 0.1%, slower OTA | at most 15 us | 8.83, 10.05, 11.42, 9.31 us | all four | extracted OTA |
| supply current, iref included | at most 8 uA | 6.87 uA | tt | extracted OTA |
| OTA DC gain, 30 mismatch samples | at least 64 dB in each | 73.36 to 75.10 dB | ss_cold | extracted OTA |
| settling, 30 mismatch samples | at most 15 us in each | 9.78 to 10.49 us | ss_cold | extracted OTA |
| dynamic range | at least 56 dB | 62.37, 63.12, 61.92, 61.38 dB | all four | model |
| model f0 against the transistor step | -1 to 1 % | 0.003, 0.002, 0.003, 0.015 % | all four | model and extracted OTA |
| ring after the reset opens (own row) | at most 10 mV | 2.95, 4.70, 2.57, 0.33 mV | all four | extracted OTA |
| reset opening after pd falls mid-period (own row) | 4.2 to 4.4 periods | 4.3014, 4.3021, 4.3025, 4.3012 | all four | schematic (clkgen_block) |
| reset opening after pd falls 15 ns before a rising clk edge (own row) | 3.9 to 4.1 periods | 4.0017, 4.0024, 4.0028, 4.0015 | all four | schematic (clkgen_block) |
| drift of a counter latch between refreshes (own row) | at most 300 mV | 3.2, 0.7, 1.2, 115.4 mV | all four | schematic (clkgen_block) |
| reset crossings in the step run, from its first fall (own row) | exactly 1 | 1, 1, 1, 1 | all four | extracted OTA |
| dynamic range, stretch | at least 62 dB | missed at ss_hot and ff_hot (as above) | all four | model |
| output offset, stretch | -10 to 10 mV, mean and 3 sigma | -4.47 to 7.53 mV, 10 samples | ss_cold | extracted OTA |
| drawn OTA gain (ota_block, OTA alone) | at least 64 dB | 73.36 dB worst | ss_hot | extracted layout |
| drawn OTA DRC, LVS | clean, match | no violation, 21 devices and 6 ports match | | extracted layout |

Each planted fault failed its row in the same run: the cascode swing fault read dr 49.42 dB at ff_hot (model), and the cascode bias diode fault and the missing tap via failed ota_gain (41.52 dB at ff_hot) and LVS in the OTA's configuration. The noise in dr is an estimate from .noise plus kT/C. The yield estimate through the model is in doc/yield.md.

The drawn OTA takes 10754 um2 and carries 914 fF of wiring. The project's rule script finds every N+ area within 8.03 um of a substrate tie (LU.b allows 20 um) and no wide-metal spacing violation. On small test layouts the kit's KLayout deck gave no marker for a 0.2 um gap between two 0.4 um Metal1 lines, only beside a narrow one, and it runs TM2.bR only among the recommended rules. The rule script therefore measures the space between two wide lines as well, and TM2.bR always. Settling holds the 13.5 us aim everywhere it was run, the 30 mismatch samples at ss_hot included (doc/failures.md). The crossings of the specification's ranges are recorded in doc/crossings.md (commit 9083f41, under method=trap with the default chgtol). Every binding row of echolp is met, so signoff/pending holds no row of echolp, and the stretch dynamic range, which gates nothing, is missed at ss_hot and ff_hot.

# echolp_fd, fully differential

## Block diagram

```
              +--- C1p, rst ---+                    +--- C2p, rst ---+
              |                |                    |                |
 vinp --Cinp--+ x1p --+------+ +-- v1p --Ccplp-- x2p +--+------+      +-- voutp --> ADC (2 pF)
         |            | OTA1 |                          | OTA2 |
         | joined     |  fd  |   cmfb1                  |  fd  |   cmfb2
         | in p1      |      |                          |      |
 vinn --Cinn--+ x1n --+------+ +-- v1n --Ccpln-- x2n +--+------+      +-- voutn --> ADC (2 pF)
              |                |                    |                |
              +--- C1n, rst ---+                    +--- C2n, rst ---+

  Cfb (switched) and Cdamp from each output back to its x1, as in echolp
  ties (tgate) hold v1p, v1n, voutp and voutn at vag until the third counted p2d
  cmfb precharges each control node cmc to its sink replica crep until the second counted p2d
  clk, pd --> clkgen --> p1, p2, p1d, p2d, complements, rst, prech, tie
  iref -----> bias ----> 250 nA to OTA1, 150 nA to OTA2, off in power-down
```

Each side is the single-ended network with the same unit counts, switches and phases, so the ratios and the pole polynomial are those of echolp. The sides meet only in the OTAs, the common-mode feedback and one switch: in the transfer phase the input plates of Cinp and Cinn are joined to each other instead of to vag, so each side transfers half the differential input and x1 stays at vag for any input common mode. OTA1 takes x1n on its non-inverting input, so each side integrates as the single-ended filter does.

ota_fd is a weak-inversion folded cascode with an nMOS input pair, the tail and fold currents of ota, and cascoded nMOS output sinks whose gates are the common-mode control input cmc. Its bias branch carries a replica of one seventh of an output branch (four fold units less three tail units), whose gate voltage crep is the sink gate voltage that puts the output common mode at vag. Slew clamps on both fold nodes let it slew at its fold current in both directions.

ota_fd is drawn in Magic by layout/ota_fd.tcl with the row and routing code that it shares with ota (layout/rows.tcl and layout/draw.tcl): the input pair as a common centroid between dummies, the tail, fold and clamp sources as interleaved unit arrays, the pMOS cascodes and output sink cascodes in ABBA order, the 0.3 um sinks interleaved finger by finger, and the sink replica beside the sinks and their cascodes. doc/ota_fd_layout.png shows it.

cmfb is the switched-capacitor common-mode feedback of one OTA: four cap_cmim units from each output to cmc sense the common mode, and one unit a side is charged between vag and crep in the OTA's transfer phase and shared with the sense capacitors in its hold phase. It also holds the nMOS that precharges cmc to crep.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | differential signal around vag, from the previous stage |
| voutp, voutn | output | to a differential ADC, 2 pF on each side |
| vag | input | mid-rail analog ground and the common-mode reference |
| iref | input | 100 nA bias reference, drawn from vdd |
| clk | input | 16384 Hz, 50% duty, CMOS levels |
| pd | input | power-down, active high |

## Start-up

In power-down the OTAs and their replicas are off, the ties hold all four outputs at vag and each control node sits on its replica, so every node has a DC path. After pd falls the bias and the replicas come up while the outputs are still tied, so the sense capacitors take their operating charge. clkgen releases the precharge 1.3 periods after pd falls, the ties 2.3 periods after and the integrator reset 4.3 periods after, each at a p2d fall in the gap before a p1, so both are released at least a period before the reset opens (clkgen_block at tt in the clean-clone run on commit 012e9c1, schematic: prech_periods 1.30, tie_periods 2.30, tie_to_rst_periods 2.00). The release bench starts both control nodes at vss and at vdd and reads the output common mode when the reset opens.

## Results

Every figure below comes from the same clean-clone run of .ci/run on commit db1c636. Both OTAs are simulated from their extractions with parallel fingers merged, and cmfb, bias, clkgen and tgate from their schematics with estimated wire loads; signoff labels such rows "met on the schematic". Corners are given in the order tt, ss_cold, ss_hot, ff_hot, and the mismatch rows run 30 samples at ss_cold (10 for the offset and the release in mismatch, which are the offset bench's samples).

| Figure | Limit | Value | Corner | From |
|---|---|---|---|---|
| f0 from the differential step | 1396.8 to 1483.2 Hz | 1440.1, 1440.1, 1440.0, 1439.9 Hz | all four | extracted OTA |
| Q from the differential step | 17.28 to 21.12 | 19.09, 19.08, 19.05, 19.05 | all four | extracted OTA |
| differential DC gain from the step | -0.25 to 0.25 dB | 0.0001, 0.0000, 0.0000, 0.0005 dB | all four | extracted OTA |
| gain of a 200 Hz sine | -0.33 to 0.67 dB | 0.173 dB | tt | extracted OTA |
| differential OTA DC gain, worse OTA | at least 64 dB | 76.6, 75.8, 74.2, 76.6 dB | all four | extracted OTA |
| differential phase margin, worst OTA and phase | at least 60 deg | 73.2, 75.4, 74.7, 71.5 deg | all four | extracted OTA |
| common-mode phase margin, worst OTA and phase (p1, p2 and the reset) | at least 60 deg | 83.8, 84.1, 84.3, 83.6 deg | all four | extracted OTA |
| settling of a 400 mV differential step to 0.1%, slower OTA | at most 15 us | 9.13, 10.33, 11.54, 8.72 us | all four | extracted OTA |
| supply current, iref included | at most 8 uA | 7.29 uA | tt | extracted OTA |
| differential OTA DC gain, 30 mismatch samples | at least 64 dB in each | 73.36 to 76.30 dB | ss_cold | extracted OTA |
| settling, 30 mismatch samples | at most 15 us in each | 9.85 to 10.70 us | ss_cold | extracted OTA |
| output common mode when the reset opens, control nodes from vss / vdd (own row) | -20 to 20 mV | 4.44 / 4.44, 3.21 / 3.21, 4.32 / 4.32, 4.26 / 4.26 mV | all four | extracted OTA |
| differential ring after the reset opens, control nodes from vss / vdd (own row) | at most 10 mV | 0.0048 / 0.0046, 0.0036 / 0.0037, 0.0034 / 0.0030, 0.0053 / 0.0048 mV | all four | extracted OTA |
| output common mode when the reset opens, 10 mismatch samples (own row) | -20 to 20 mV in each | -7.15 to 9.18 mV | ss_cold | extracted OTA |
| differential excursion from vag after the reset opens, 10 mismatch samples (own row) | at most 10 mV in each | 0.32 to 5.66 mV | ss_cold | extracted OTA |
| the same excursion about each sample's settled output (printed, no row) | | 0.17 to 2.98 mV | ss_cold | extracted OTA |
| reset crossings in the step run, from its first fall (own row) | exactly 1 | 1, 1, 1, 1 | all four | extracted OTA |
| output common mode at the ota bench's operating point (own row) | -5 to 5 mV | 1.60, 1.06, 1.16, 2.56 mV | all four | extracted OTA |
| analyses of the ota bench on the transient operating point (own rows) | 0 | 0, 0, 0, 0; 0 in each of 30 samples at ss_cold | all four | extracted OTA |
| smallest sink current there (own row) | at least 130 nA | 272, 296, 267, 240 nA | all four | extracted OTA |
| largest sink current there (own row) | at most 660 nA | 446, 483, 440, 400 nA | all four | extracted OTA |
| output offset, stretch | -10 to 10 mV, mean and 3 sigma | -4.46 to 3.93 mV | ss_cold | extracted OTA |
| drawn ota_fd gain (ota_block, ota_fd alone) | at least 64 dB | 76.8, 76.0, 74.5, 77.2 dB | all four | extracted layout |
| drawn ota_fd DRC, LVS | clean, match | no violation, 28 devices and 9 ports match | | extracted layout |

In that run signoff/ota_fd.toml ended SIGNOFF PASS, and every item of signoff/echolp_fd.toml passed but one: its 6 ms sine at tt passed its 45-minute time-out while other simulation jobs shared the machine, so passband_tt was not measured there. The same sine, rerun alone on the same commit (`signoff sim signoff/echolp_fd.toml sine --corner tt`), gives the figure in the table. The time-out of both sines is now 90 minutes.

Each planted fault of echolp_fd failed its item in the same run: OTA2's common-mode feedback taken to OTA1's control node failed release_cm (-586.8 to 603.4 mV of output common mode), the unit arrays netlisted at 0.7 x 0.7 um failed dr (48.51 to 50.43 dB, model), and an input finger of ota_fd drawn on the other input failed LVS.

The model rows of echolp_fd come from its model bench (model/bench_fd.py) in the same run:

| Figure | Limit | Value | Corner | From |
|---|---|---|---|---|
| dynamic range, differential | at least 56 dB (stretch 62 dB) | 67.10, 67.88, 66.74, 66.10 dB | all four | model |
| model f0 against the transistors' differential step | -1 to 1 % | 0.004, 0.002, 0.002, 0.016 % | all four | model and extracted OTA |
| differential 1 %-THD amplitude at 200 Hz, 1.08 V | | 0.925, 0.932, 0.913, 0.917 V | all four | model |
| differential output noise, 1 Hz to 8192 Hz (estimate from .noise plus kT/C) | | 288.8, 265.9, 297.1, 321.2 uV rms | all four | model |

The error budget had estimated 66.94, 67.72, 66.50 and 65.92 dB from the single-ended model bench. The datasheet, doc/datasheet.md, covers both products.

The drawn ota_fd takes 13067 um2 and carries 1258 fF of wiring (signoff's extraction). The rule script finds every N+ area within 9.73 um of a substrate tie (LU.b allows 20 um) and no wide-metal spacing violation. Its layout is doc/ota_fd_layout.png.

Outside CI, `make crossings` ran both products on commit 9083f41, with the extracted OTAs and the mended clkgen but under method=trap with the default chgtol and the breakpoints, an option set that was later given up (doc/ci_time.md). Every row of both configurations that their benches print is met there, and none of its 55 runs stopped (doc/crossings.md). The input common-mode runs are in doc/input_common_mode.md. The release bench from control nodes started at vdd in the ten mismatch samples at ss_cold (`make release-mc-fd`) and the settle bench in 30 mismatch samples at ss_hot (`make settle-mc-hot`) ran before ota_fd was drawn, on its schematic: the output common mode read -8.50 to 12.39 mV when the reset opens, and settling 11.11 to 11.97 us, under the 13.5 us aim (doc/failures.md). These two are not repeated on the extracted ota_fd yet.

# Working with the repository

## Tools

The project needs ngspice, Magic and netgen, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with the packages of requirements.txt (klayout and matplotlib among them), GNU make, and `signoff`, the sign-off command installed on the machine. make installs the Python packages into the Python that it runs before its first Python step, so `make step` and `make test` work from a fresh clone. On a machine without make, install it first (`apt-get install make`, as .ci/run does).

`signoff run signoff/echolp.toml` runs every bench of the single-ended filter at the corners of the specification, with the mismatch samples, and judges every row. `signoff run signoff/ota.toml` checks the drawn OTA (DRC, LVS, extraction) and its gain row. `signoff run signoff/echolp_fd.toml` and `signoff run signoff/ota_fd.toml` do the same for echolp_fd and its drawn OTA. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet figure and every part not built yet.

## Use

| Command | What it does |
|---|---|
| `make step` | runs the step response of echolp at tt and prints f0, Q and DC gain |
| `make step-fd` | the same for echolp_fd, on its differential output |
| `make test` | runs what CI runs: both OTA layouts and the rule script, pytest, the four sign-off configurations, then prints signoff/pending |
| `make layout` | draws both OTA cores in Magic (build/layout/ota and ota_fd, .mag and .gds) and writes their extractions with merged fingers |
| `make rules` | measures LU.b and the wide-metal spacing on both drawn OTAs |
| `make budget` | runs the block bench and settle of both products at every corner and writes the error budget, doc/budget.md |
| `make top` | types out cells/echolp.spice and cells/echolp_fd.spice from the unit counts of the budget |
| `make blocks` | runs the block benches at the four sign-off corners |
| `make crossings` | runs the shortest benches of both products at crossings of the specification's ranges and writes doc/crossings.md |
| `make settle-mc-hot` | runs the 30 settling mismatch samples of both products at ss_hot |
| `make settle-mc-tt` | the same at tt |
| `make release-mc-fd` | runs the release bench of echolp_fd in ten mismatch samples at ss_cold with both control nodes started at vdd |
| `make counter-mc` | runs clkgen_block in 30 mismatch samples at ss_cold |
| `make counter-options` | runs clkgen_block at the four corners under each of method=trap, reltol=1e-3, the default chgtol and method=trap with the default chgtol, in copies of the configurations under build/tolerance |
| `make counter-options-step` | then runs one step of each product at tt and ss_cold under each of those options |
| `make yield` | runs the model's blocks of both products on 30 mismatch samples a corner and once without mismatch, and writes the yield estimate of each, doc/yield.md |
| `make plots` | runs step, sine and the model of both products at tt, and the release of echolp_fd, and draws the datasheet's plots and both OTA layouts into doc/ |
| `make datasheet-runs` | runs the power-down, wake-up, input-sampling and supply-step transients of both products at the four corners and writes their table to build/datasheet/figures.md |
| `make clock-stop-runs` | runs the clock-stop transients of both products, the clock held high and held low for 1 ms, at tt and ff_hot and writes their table to build/datasheet/clock-stop/figures.md |
| `make options` | runs every filter bench of one product (PRODUCT=echolp or echolp_fd) at the four corners and in two mismatch samples at ss_cold under each simulator option set, in copies of the configuration under build/options |
| `make options-behavioural` | then runs the step with a behavioural input source at fs, 1.08 V, 0 C under each set |
| `make input-cm` | runs the differential step of echolp_fd with its input common mode 0.3 V below and above vag, and prints x1's common mode with f0, Q and the gain |

A corner other than tt is chosen with `make step CORNER=ss_cold`. The last fifteen targets are outside CI, and their results are recorded in doc/.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (ota, ota_fd, cmfb, bias, clkgen, tgate), and the two generated top netlists with their generator |
| benches/ | ngspice decks of echolp, those of echolp_fd under fd/, the block benches under blocks/, and the measurement scripts |
| layout/ | the Magic Tcl scripts of the two OTA cores with the row and drawing code they share, the extraction and device-naming steps, the rule script and the layout plotter |
| model/ | the error budget, the filter model with its command bench, the yield estimate and the plot script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners, the two configurations that add them to the products' and the script that records them |
| tests/ | pytest cases, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots, the error budget, the yield estimate, the design review, the design failures, the crossings and the CI time |

The reference documents are "Micropower Switched-Capacitor Circuits" (E. Vittoz) and a lecture on switched-capacitor circuits (P. Hasler). Neither is in the repository.
