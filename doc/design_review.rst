Design review of the plan
=========================

The plan was reviewed against the specification before any circuit was designed. Each finding below has its failing case, its severity, the fix taken into the design (or why none was needed) and the test or run that covers it. A covering item marked pending is listed in signoff/pending and is not run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise budget counted kT/C only. Each weak-inversion folded cascode adds sampled noise with an excess of 3 to 4, and OTA1's noise reaches vout through v1 and through the charge that Cin and Cfb carry off x1. The total of 300 to 335 uV rms left the dynamic range at 54 to 56 dB, lowest at ff_hot with bcs capacitors.
     - high
     - The error budget carries both OTAs' sampled noise at every corner, ff_hot with bcs capacitors included, and sizes the capacitors, swing and OTA current from it.
     - Noise and current tables of doc/budget.md (``make budget``); the model bench's dr row (pending); the idd bench at tt.
   * - R2
     - A step bench cannot read the DC gain. The ring decays with 2Q/w0 = 4.2 ms, so after a few periods a large part of the step still rings, and a settled reading would need about 25 ms of transient.
     - high
     - vout is sampled once a clock period at the end of p2, and a constant plus one damped cosine is fitted before and after the step. The same fit gives f0, Q, DC gain and offset from 4 ms.
     - tests/test_ringfit.py (known f0, Q, level and offset, factor of 2, swapped sign, missing and garbled files); the step bench at every corner.
   * - R3
     - After power-down the summing nodes and switched plates float. A reset that opens together with pd, while the bias is still settling, loses the first transfers and leaves a ring of 50 to 310 mV at 1440 Hz for about 15 ms.
     - high
     - clkgen holds the integrator reset for four counted clock periods after release, with the phases running and each OTA a follower, and opens it at the phase boundary before a p1.
     - The own row release_ring (step.release_mv at most 10 mV at every corner); the ota bench's phase margin in the two reset configurations; the own rows reset_count and reset_count_near (clkgen_block.rst_periods within 4.2 to 4.4 periods, and 3.9 to 4.1 when pd falls 15 ns before a rising clk edge, at every corner), reset_hold (clkgen_block.hold_mv, the drift of a counter latch between refreshes, at most 300 mV) and reset_once (step.reset_edges, the reset crosses its midpoint once in the whole filter's step run of each product); ``make counter-mc`` (30 mismatch samples at ss_cold) and ``make counter-options`` (the counter under method=trap, reltol=1e-3 and the default chgtol, doc/failures.md).
   * - R4
     - No bench started from a defined state. x1 and x2 have no DC path, so an operating point sets them through gmin and leakage. In settle, an input offset of 9 mV (3 sigma at ss_cold) ramps an open integrator by about 5 mV a period.
     - high
     - Every transient bench starts with pd high and the counted release. The settle bench measures its steps in the first two periods after the reset opens, before an offset can ramp the integrators.
     - Every deck under benches/; the settle_mc row at ss_cold.
   * - R5
     - A loop probe reads the loop gain, not the OTA gain. OTA1 in p1 with a feedback factor of 0.44 reads 7 dB low, and below the servo corner the probe reads the servo.
     - medium
     - gain_db is the ratio of OTA output to differential input at 1 Hz in an AC run at the bias point, with a servo whose corner is far below 0.1 Hz and the filter load connected. The probe gives pm_deg only, in p1, p2 and both reset configurations.
     - The ota bench at every corner and ota_gain_mc; tests/test_loop_post.py.
   * - R6
     - A 200 mV step at OTA2 taken through the filter needs v1 at vag +/- 0.4 V, outside its swing, and at OTA1 it drives the closed filter to vag + 0.66 V.
     - medium
     - Each integrator is driven through its own sampling capacitor and switches from a bench source with a source impedance. OTA2's coupling capacitor samples the bench source in place of v1. The other OTA and the 2 pF ADC load stay connected.
     - The settle bench and settle_mc; tests/test_settle_post.py.
   * - R7
     - CI could run 13 to 85 minutes on whole-filter transients, and a 25 ms settled step alone could exceed a run's limit. A fault that removes the dummies moves only the offset, a stretch row, so it catches nothing.
     - medium
     - Fit-based short runs (step 4 ms, offset 3 ms, sine 6 ms). The time of one clock period and of each bench is measured and kept in doc/ci_time.md. Faults are aimed at short benches and each at a binding row.
     - doc/ci_time.md; the [[fault]] entries (pending).

Review of the built filter
==========================

The whole filter, built and run at typical and at the corners, was measured with the project's own benches at the corners and at crossings of the specification's ranges. Each finding below has its failing case, its severity, the fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - settle read 14.15 us at ss, 1.08 V and 70 C (OTA1, with OTA2 at 7.35 us) and 14.84 us in the worst mismatch sample at ss_cold, against 15 us. With a fixed reference current a weak-inversion OTA is slowest hot. OTA2 had twice the speed it needs while OTA1 was short, and the tail current followed single reference units.
     - high
     - The bias cell gives OTA1 250 nA and OTA2 150 nA, from 2 x 8 um units. The OTA's tail reference branch has four units. The corner ss_hot is judged with the others. The aim is 13.5 us at every corner and in every sample.
     - The settle and settle_mc rows of both products; a run of 30 mismatch samples at ss_hot of each product outside CI (``make settle-mc-hot``), recorded in doc/failures.md, where echolp_fd met the aim once its fixed v1 load was taken out.
   * - B2
     - The error budget predicted 7 us of settling against 11 to 14 us on the transistors.
     - medium
     - The budget's settling section takes gm, the slew current and the integrator crossover from the OTA block bench at each corner, scaled to each OTA's bias, and shows its prediction beside the settle bench's figure.
     - doc/budget.md (``make budget``); tests/test_budget.py.
   * - B3
     - In power-down the integrator outputs, the summing nodes and the switched plates had no DC path. One mismatch sample had no operating point, and the rshunt that stood in leaked 20 pA from each summing node.
     - high
     - clkgen parks p2 high in power-down and two nMOS ties hold v1 and vout at vag, so every node has a DC path. rshunt is dropped.
     - settle_mc on all 30 samples; the clkgen block bench (parked_mv); doc/failures.md.
   * - B4
     - CI took 39 minutes against its 30-minute aim before the extracted OTA and the faults were added, most of it in settle_mc.
     - medium
     - The settle bench takes both polarities of both OTAs after one release, in one filter core, with a plate of Ccpl's size switched on v1 to keep OTA1's load. The filter benches simulate the drawn OTA from Magic's extraction with parallel fingers merged, which is about twice as fast as one device a finger.
     - doc/ci_time.md (measured times).
   * - B5
     - On a fresh machine ``make step`` stopped with "No module named 'scipy'".
     - medium
     - make installs the packages of requirements.txt into the Python it runs before its first Python step.
     - .ci/run on a clean clone with an empty HOME.
   * - B6
     - The 2 pF OTA1 load was written twice, in the top netlist generator and in the budget.
     - low
     - The budget holds it once (V1_LOAD_PF, and FD_V1_LOAD_PF for echolp_fd, which has none beside cmfb's sense capacitors), and the generator and the budget's OTA1 load both read it.
     - cells/make_top.py and model/budget.py.

Review of the model
===================

The model bench was built and run at the four corners, with the drawn OTA extracted, and its figures were set beside the error budget's. Each finding below has its failing case, its severity, the fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The budget's dynamic range took the planned swing of 0.28 V and white noise only. The block runs give a 1 %-THD amplitude of 0.44 to 0.46 V at 1.08 V, and the OTAs' flicker noise adds 60 to 67 uV rms to about 230 to 260 uV of white noise.
     - medium
     - The model bench measures both at every corner, and its dr is the one that the sign-off judges. The budget keeps the planned swing and says so.
     - The dr row; doc/yield.md.
   * - M2
     - The stretch dynamic range of 62 dB is missed at ss_hot and ff_hot (61.9 and 61.4 dB from the model), where the noise is highest.
     - low
     - Not changed. The row is a stretch goal, and the budget shows that 62 dB with margin needs capacitors about three times larger and about 18 uA.
     - The dr_stretch row, printed.
   * - M3
     - No mis-size of the pMOS cascode bias diode collapses the swing without also cutting the OTA's gain at vag. At l = 100 um the swing's high side falls to 0.05 to 0.21 V and the gain to 38 to 73 dB.
     - low
     - The planted fault keeps that slip. It is aimed at dr, and the ota_gain row would catch it as well.
     - The fault tests/faults/cascode_swing.patch in signoff/echolp.toml.
   * - M4
     - The model bench adds a 2 ms filter step and a minute of block runs at each corner, and its fault runs the bench again at every corner.
     - medium
     - The step is the shortest that leaves 26 samples of the ring after it. The block sine is kept outside the static-curve deck, whose sweep it slowed.
     - doc/ci_time.md (measured times).

Review of the fully differential plan
=====================================

The fully differential version was reviewed against the specification before its cells were designed, working from the measured figures of the single-ended filter. Each finding below has its failing case, its severity, the fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Common-mode start-up. In power-down the sink replica is off, so sense capacitors precharged then hold the wrong charge, and in the counted reset no output is tied to vag. The output common mode starts near the pMOS cascode limit, and a refresh removes only Cr/(Cs + Cr) of the error a period, so 143 mV would be left when the reset opens. Precharging with the outputs free opens the loop, and a sink mismatch then drives both outputs to a rail.
     - high
     - Tgate ties hold all four outputs at vag from power-down until the third counted p2d, and an nMOS in cmfb holds each control node on its replica until the second, while the bias is up. The precharge is released 1.3 periods and the ties 2.3 periods after pd falls, two periods before the reset opens (clkgen outputs prech and tie).
     - The release bench at every corner, with both control nodes started at vss and at vdd: own rows release_cm (within 20 mV of vag when the reset opens) and release_ring (under 10 mV). In mismatch, the offset bench's ten samples at ss_cold, which start both control nodes at vss: own rows release_cm_mc and release_ring_mc, with the excursion about each sample's settled output printed beside them (release_settled_mv); ``make release-mc-fd`` repeats the ten samples from vdd outside CI. The clkgen block bench (prech_periods, tie_periods, tie_to_rst_periods).
   * - F2
     - CI time. The single-ended configuration alone is about 260 CPU minutes, so fully differential benches at twice the cost would bring CI near its 120-minute limit.
     - high
     - One clock period of echolp_fd was timed before its benches were written (9.7 s against 7.4 s for echolp at tt, about 1.3 times and not twice; 1.4 times bench for bench in the clean-clone run). The step window is cut from 4 to 2.3 ms and the offset window from 3 to 1.6 ms in both products, which leaves 21 samples for the ring fit, one more than it needs. Looser solver options were not taken, because reltol of 5e-4 or more and method=trap let the reset counter open early (doc/failures.md). The counter is since redesigned: it holds its count under method=trap and the default chgtol at the four corners in its block bench and in the steps of both products at tt and ss_cold, and under reltol=1e-3 in its block bench but not in the step of echolp at ss_cold (doc/failures.md). The options that CI takes are chosen once the drawn ota_fd is in the benches. The three configurations run side by side in make test.
     - doc/ci_time.md (measured clean-clone time and the table of benches); tests/test_ringfit_window.py (f0 and Q within a tenth of their limits from the shortened windows on synthetic rings, a factor of 2 in f0 caught).
   * - F3
     - Operating points. The control node has no DC path, so the OTA gain run and the loop probes either stop or leave it where gmin puts it, with the outputs at a rail.
     - medium
     - The ota bench holds each output common mode with a servo of its own on the control node (gain 5, limited to 0.5 V about crep, through 1 Gohm and a 1e12 H inductor, open above 0.01 Hz) beside the differential servos, and prints the output common mode and the sink current in every configuration, and the number of its analyses whose operating point came from ngspice's transient fallback, in which the servos never act.
     - Own rows ota_cm_out (within 5 mV of vag) and ota_sink_low and ota_sink_high on the ota bench at every corner and in the mismatch samples, and ota_op_direct and ota_op_direct_mc (no transient fallback at the four corners and in the 30 samples at ss_cold); tests/test_loop_post_differential.py. Ten of 30 samples at tt, which no row runs, fall back (doc/failures.md).
   * - F4
     - Input common mode. With the output common mode held at vag, input common-mode charge moves x1 by half the input error, and OTA1's tail leaves saturation above about vag + 0.12 V of input common mode at ss_cold.
     - medium
     - In the transfer phase the input plates of Cinp and Cinn are joined to each other instead of to vag, so each side transfers half the differential input and x1 stays at vag.
     - ``make input-cm``, vag - 0.3 V and vag + 0.3 V at tt, ss_cold and ff_hot, recorded in doc/input_common_mode.md (x1's common mode within 1.3 mV of vag, f0, Q and the gain unmoved).
   * - F5
     - clkgen's delay pull-ups. Each late and gap delay charged its capacitor through two 10 um pMOS in series with one gate, and when both turned off the node between them took their channel charge with no path out: 0.90 V above vdd at tt, which on silicon forward-biases its junction to the well every period.
     - medium
     - A minimum pMOS switch at vdd followed by the two long pMOS with their gates on vss, always on. The gaps and late delays moved by 3% or less at the four corners and the count is unchanged (doc/failures.md, "Pumped node in clkgen's delay pull-ups").
     - clkgen_block prints pullup_over_mv, the largest excursion of an inner pull-up node above vdd (76, 55, 60 and 98 mV at the four corners), beside the gaps, late delays, count and current.
   * - F6
     - Simulator time steps at clkgen's edges. Under ngspice's default chgtol the step control does not see clkgen's small delay nodes switch, one long step takes a whole edge, and Newton fails in it with a nan that the kit's OSDI devices do not recover from ("timestep too small" at iref). Under gear with chgtol=1e-16 no run stopped, but CI took 60 minutes against its 30-minute aim.
     - medium
     - The bench frame holds the step short where clkgen's edges fall with breakpoint sources on nodes of their own, and both configurations take method=trap with the default chgtol (doc/failures.md, "Time step stops at iref under looser simulator options").
     - The validation set of doc/ci_time.md (every bench of both configurations as CI runs them, the settle samples at ss_hot and tt, the crossings and make counter-options), with the runs and stops counted by benches/run_times.py --stops.
