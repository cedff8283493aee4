# Design failures

Each failure met while the filter was brought up, with its cause and the fix. Figures are from schematic simulations at the corner named.

## OTA1 phase margin in p2

The ota bench read 58.6 deg for OTA1 in p2 and 58.8 deg in the reset with p2, at tt (60 deg needed), and the mismatch samples at tt went down to 51.7 deg. In p2 the top plates of Cin and Cfb are at vag, so OTA1 is loaded by C1 alone over a summing node of a few hundred femtofarads. Its crossover rose to 3.6 MHz, where the fold and mirror poles take their phase.

Fix: a fixed 2 pF cap_cmim from v1 to vss (xcload1 in the core). The crossover in p2 falls to 1.4 MHz and the margin to 77.5 deg at tt. In p1 the extra load raises OTA1's C_eff from 12 pF to 14 pF, which the error budget carries.

## Reset released after two clock periods

In the first whole-filter step at tt, rst fell at the start of the second p2 after release instead of after five p2d pulses, and the run then stopped with "timestep too small" while both phases sat low. The clkgen block bench, which tightens chgtol, counted correctly. With ngspice's default chgtol of 1e-14 C the truncation check does not see a femtofarad latch node move, so a retried time step flipped the counter flops.

Fix: chgtol=1e-16 is set for every bench in the [spice] options of signoff/echolp.toml. The same step then released after the counted periods and ran to the end.

## Summing nodes drained by simulator shunts

The settle bench at tt found no settled window for OTA1. After its step v1 kept rising by 26 uV/us to the end of p1, and vout by 16 uV/us while OTA2 held it, while x1 stayed 0.51 mV above vag. Charge was leaving the summing nodes, although an operating point of the same held configuration showed only 2 pA there. Zero-volt probes in series with each array showed a steady 0.6 pA into every capacitor unit, with no voltage change across it. Two simulator shunts caused it. rshunt=1e12, taken over from the clkgen block bench, puts 1 pS from every node to ground, the inner node of each cap_cmim unit included. Without rshunt the drift halved but stayed, because the operating point of a clocked bench fails and ngspice falls back on a transient operating point, after which gmin (1e-12 S) stays on every node in the transient. The step bench at tt read an output offset of 3.3 mV with both shunts and 2.2 mV with gmin alone.

Fix: the [spice] options set gmin=1e-15. The array currents fell to about 1 pA in a run to 305 us.

## Operating point of a powered-down filter

Every clocked bench fails its DC operating point and reaches one only through ngspice's transient fallback. In power-down both phases are parked low and the OTAs are off, so v1, vout, the summing nodes and the switched plates have no DC path. Without rshunt the clkgen block bench stalled with "timestep too small" at node enable2 when pd was asserted at ss_cold, and with gmin=1e-15 the transient fallback itself failed at the bias input in mismatch sample 14 of settle at ss_cold.

Fix for now: rshunt=1e13 in the [spice] options, with which both runs converged. In the next whole sign-off run the transient fallback failed in the same way at the bias input in sample 23 of settle at ss_cold, so settle_mc was measured on 29 of its 30 samples. rshunt also leaked about 20 pA from each summing node through the capacitor units, about 0.2 mV of output offset.

Lasting fix: power-down now gives every node a DC path. clkgen holds enable2 high while pd is asserted, so p2 and p2d are parked high, the top plates of Cin and Cfb and the bottom plates of Cfb and Ccpl sit at vag, Cin's bottom plate at vin and Ccpl's top plate on x2. Two nMOS ties (0.3/2 um, gate on pd) hold v1 and vout at vag, and the closed reset takes x1 and x2 along. rshunt is dropped from the options. Without it the clkgen block bench runs at tt and ss_cold (schematic, `signoff sim ... clkgen_block`). Because the parked p2d is the first pulse that the reset counter sees, the reset now opens 4.3 clock periods after the release (rst_periods in clkgen_block at tt and ss_cold), which is the four periods of the plan.

The 30 samples of settle at ss_cold then ran with one failure: in sample 19 the operating point failed in every method (gmin stepping, source stepping and the transient operating point), with gmin between 1e-15 and 1e-12 S and with rshunt=1e13 alike, so no shunt was the fix. Started with uic, the same sample ran and settled in 10.19 us. At first idd at tt then failed at its first time point, at the node iref, because the 100 nA reference met a node at 0 V with no conducting path. Every transient now runs with uic from a supply, reference current and vag source that ramp up from zero over the first microsecond, so the first time point is all zeros and power-down defines every node long before the release.

## Budget current did not describe the cells

The first budget gave the OTA an output branch equal to its tail and counted the 200 nA reference of each OTA twice, in the OTA and in the bias cell, for 6.22 uA in all. The cells use a tail of 2.2 uA with fold sources of 1.45 uA a side, so the output branches carry 0.7 uA.

Fix: the budget takes the tail and fold counts of the OTA cell and counts each reference once. It predicts 6.63 uA, against 6.56 uA from the idd bench at tt.

## Settling margin at ss_hot and in mismatch

settle read 14.15 us for OTA1 at ss, 1.08 V and 70 C (OTA2 7.35 us), and 14.84 us in the worst of 30 mismatch samples at ss_cold, against 15 us (schematic). A weak-inversion OTA on a fixed reference current has its least gm hot. OTA2 had twice the speed it needs while OTA1 was short. The spread over the samples came from the tail current. It was mirrored 11 times from single 1 x 4 um and 1 x 8 um reference units, and the bias cell itself used 1 x 4 um units.

Fix: the bias cell gives OTA1 250 nA and OTA2 150 nA from 2 x 8 um units, the tail reference branch of the OTA has four units, and the supply current stays within 0.3 uA of before. At ss_hot a rising v1 ramps for about its first 3 us and then settles linearly with a time constant near 1.4 us (see the slew clamp below). The figures after the fix (settle bench with one release, `signoff sim signoff/echolp.toml settle`, schematic OTA unless the row says otherwise) are below. The aim of 13.5 us holds in every case run.

| case | OTA1 (us) | OTA2 (us) |
|---|---|---|
| ss_hot | 11.39 | 9.09 |
| ss_cold | 10.04 | 8.63 |
| ss_hot, 30 mismatch samples (`make settle-mc-hot`) | 11.13 to 11.88 | 8.39 to 10.07 |
| ss_hot, 30 mismatch samples (`make settle-mc-hot`), drawn OTA extracted with merged fingers | 11.14 to 11.92 | 8.54 to 9.53 |

idd at tt is 6.87 uA (was 6.56 uA) and the ota bench reads 74.2 deg of phase margin at tt.

## Settling of echolp_fd in mismatch at ss_hot

The 30 mismatch samples of echolp_fd's settle bench at ss_hot (`signoff sim signoff/echolp_fd.toml settle --corner ss_hot --samples 30`, the second line of `make settle-mc-hot`, schematic, on the reset counter of commit bb88919) read 12.29 to 13.63 us, the slower OTA always OTA1 (OTA2 at most 10.68 us). Every sample meets the 15 us row, but two, samples 1 and 19 at 13.63 and 13.55 us, pass the 13.5 us aim that the single-ended filter holds at ss_hot in mismatch. Without mismatch echolp_fd's OTA1 settles in 12.91 us at ss_hot (clean-clone run on commit f6ea592) against 11.42 us for echolp's, with the same bias current of 250 nA: the common-mode sense capacitors of cmfb load each output of OTA1. Not mended yet; no attempt on the circuit is made here, and the miss stands in signoff/pending with its best figure.

Cause: each v1 of echolp_fd carried the fixed 2 pF load that the single-ended filter needs for OTA1's phase margin in p2 ("OTA1 phase margin in p2" above), and the 0.3 pF of cmfb's sense capacitors beside it, while ota_fd keeps far more margin than ota (84 deg at every corner with the load). Settle and ota benches of echolp_fd at ss_hot and ff_hot (schematic, hand edits of the generated netlist) with 1.7, 1.0, 0.5 pF and no fixed load read OTA1's settling at ss_hot 12.72, 12.25, 11.93 and 11.59 us and the worst differential phase margin 83.5, 82.1, 80.7 and 78.6 deg. Fix: echolp_fd has no fixed v1 load (FD_V1_LOAD_PF = 0 in model/equations.py, which cells/make_top.py and the budget read; the budget's OTA1 load of echolp_fd is the four sense units). Without mismatch OTA1 then settles in 10.50 to 11.59 us at the four corners, with the worst phase margin 78.6 deg and common-mode margin 82.6 deg (settle and ota at the four corners, schematic, build/fdload-0), and the 30 samples at ss_hot read 11.11 to 11.97 us, OTA2 at most 10.71 us (`signoff sim signoff/echolp_fd.toml settle --corner ss_hot --samples 30`, schematic, build/settle-mc-hot-fd), under the 13.5 us aim. The error budget's dr estimate of echolp_fd falls by 0.11 to 0.12 dB with the lighter OTA1 load (doc/budget.md).

## Slew clamp short of the fold current

With its pair fully steered, the OTA at 200 nA sources 0.70 uA and sinks 1.21 uA at ss_hot, against a fold current of 1.45 uA a side (ota_block, schematic, islew_up_ua and islew_down_ua). When the input pair takes the whole tail from fold1, the clamp supply of 16 units does not cover the deficit, so fold1 falls and the other input transistor takes back part of the tail. A rising v1 therefore ramps at 37 to 46 mV/us for the first 3 us of its transfer at ss_hot before it settles linearly (settle bench, schematic). The clamp only conducts while the OTA slews, so a larger clamp supply costs no static current. It is not changed yet, because settling holds the 13.5 us aim at every corner and in every mismatch sample run, and the drawn OTA would have to change with it.

## Wiring of the drawn OTA cost phase margin

On the first extracted OTA the follower phase margin of the block bench at tt fell from 68.9 deg (schematic) to 55.9 deg. The fold nets carried 125 and 151 fF of wiring with 63 fF between them, and mir 64 fF, because the cascodes, the mirror and the clamps sat at the far ends of their rows. Fix: those devices and the upper fold sources moved to the spine end, and fold1 and fold2 take the outer tracks of each channel. fold2 then carries 73 fF and mir 24 fF, and the margin is 65.3 deg (ota_block at tt, extracted).

## Layout checks of the drawn OTA

- LVS kept the dummies, because a dummy is dropped only when its drain, gate and source are one net. Every dummy gate is now tied to its rail.
- The 0.3 um xmncn failed M1.d (too little Metal1 on its contacts) and M1.b (its gate strip passed too close to a contact). Its contacts got Metal1 pads, and the gate via sits on the finger where L is 2 um or more.
- Metal2 spines of nets with a single track were below the minimum area (M2.d). Every spine now extends one wire width past its end tracks.
- The planted cascode-diode fault first sized xmncn at 4/1 um and 1/2 um. The OTA then collapsed (-151 dB and -35 dB), the unity crossing went missing and the run was void, which is no catch. At 0.5/4 um every measure is valid and the gain row fails (41.5 to 47.2 dB).

## Layout checks of the drawn ota_fd

- The seven 0.3 um sink fingers of each side were first drawn as one segment sharing diffusion. The gate strip across the inner contacts came 0.135 um from their Metal1 (M1.b, 39 markers). Every sink finger is now a segment of its own, as the single 0.3 um diodes already were.
- The tail reference row held the pMOS cascode bias and the replica's tail units as well and came out 152 um wide against 117 um for the others. Those four fingers moved beside the input pair.
- The block bench of ota_fd probes its devices by name (sink current and saturation margins), and signoff's own extraction renumbers them, so every ota_block run stopped with "no such device". Every net of both OTAs is now labelled in the layout, layout/name_devices.py gives each merged device its schematic name where the match of type, gate, bulk and the drain-source pair is unique, and signoff/ota_fd.toml signs off on that netlist, which is also the one that echolp_fd simulates. signoff/ota.toml still checks its cell on signoff's own extraction.

## Filter benches slowed by the extracted OTA

With the drawn OTA in every filter bench, signoff's extraction gives one device for every finger (about 150 MOS an OTA against 21 in the schematic). A settle run took more than three CPU minutes against about 80 s on the schematic, and a clean-clone run of CI had not finished the filter's configuration after 41 minutes, with the ten offset samples still running. Fix: make layout also writes Magic's extraction with parallel fingers merged into devices with m (layout/extract.tcl), and the filter's configuration simulates that netlist. The kit's model scales the mismatch of a device with m, so the spread of the fingers is kept. settle at ss_hot reads 11.42 us on it against 11.41 us on the extraction by finger, and the run took 96 s. signoff/ota.toml still checks the cell on signoff's own extraction.

## Model bench: static curves beside the sine stages

The first block deck of the model bench held the static-curve loops, the noise loop and the 26 sine stages in one circuit. Every point of the DC sweep then solved the sine stages too, whose summing nodes see only Cin, Cfb and a large resistor, so each operating point failed through gmin and source stepping and fell back on a transient one. The deck had not finished after ten minutes. Fix: the static curves and the noise loop are one deck (benches/model/ota_static.sp, about 2 s), and the sine stages another (benches/model/ota_sine.sp, about a minute at tt).

## Model bench: sine stage moved by gate leakage

With 1 Tohm across Cfb the output of every sine stage sat 28 mV above vag at tt (sine.dat at t = 0), because about 28 fA of gate leakage of the input pair flowed through it. The swing measured about that point is short on one side. Fix: 10 Gohm, a corner of 2.6 Hz, which leaves the 200 Hz stage gain within 0.01 % and the offset near 0.3 mV.

## Model bench: sine levels short of 1 % THD at ff_hot

The first grid of input levels stopped at 0.48 V. At ff_hot with 1.08 V the stage stayed under 1 % THD at that level, the swing was undecided and the model bench exited with an error (signoff sim of model at the four corners). Fix: 16 levels from 0.04 to 0.64 V at both supplies, low enough for an OTA whose swing has collapsed.

## Model: static curves miss a starved cascode

With the planted cascode fault (pMOS cascode bias diode at l = 100 um) the model's own 1%-THD amplitude hardly moved (0.448 V at tt against 0.453 V, signoff sim of model at the four corners on the patched copy), while the OTA stage's fell to 0.35 V at tt and 0.12 V at ff_hot. The static curve holds only the settled error of each phase, and inside the filter's loop that error is divided by the loop gain at 200 Hz, so a settled error of 9 mV at 0.4 V still gave under 1% THD. The same run read f0 1.18% off the transistors at ss_hot, where the faulted OTA1 has 39 dB of gain. Fix: dr takes the smaller of the model's amplitude and the OTA stage's, and both are printed. Without the fault the model's amplitude is the smaller at every corner, so dr does not move.

## Fully differential OTA: clamps, replica and sink headroom

The first cut of ota_fd took its slew clamp gates from vcp, as ota does. At ss_hot the collapsing fold node and the tail then fell to 0.3 V, the other input device took back 0.36 uA, and the differential slew current was 1.06 uA against the 1.43 uA fold current (ota_fd_block, schematic). With the clamp gates on ibias, 0.2 V below the fold nodes, it slews at 1.41 uA, 98% of the fold current, in both directions at every corner.

A fixed replica of 50 nA left cmc 11.5 mV below crep at ff_hot, because the tail runs 2 to 4% off its reference with its drain voltage and the output branch is the small difference of fold and half tail. The replica now copies the difference itself (4 fold units less 3 tail units), and |cmc - crep| is 1.1 mV or less, for 150 nA more an OTA. A replica diode cannot keep a cascode saturated, so its cascode works in triode at about the sink drain voltage.

The sink bottoms had 17 mV of saturation margin at ss_cold with 1.5 um wide cascode units, whose narrow-width threshold rise cost about 37 mV. One 12 um cascode gives 46 to 58 mV. With the output at vag - 0.2 V at ss_hot the sink cascode had 3.6 mV, because nsrc rises hot; a shorter vcn diode and a wider tail cascode raised it to 19 mV.

## Common-mode servo of the ota bench

The control nodes have no DC path with the phases held, so the ota bench of echolp_fd holds the output common mode with a servo of its own. A linear servo of gain 100 through a 1e12 H inductor found an operating point with both outputs of OTA2 near 0 V and the control node at -28 V. With a servo limited to 0.3 V about crep, gmin and source stepping still failed in the reset configurations, and the transient operating point that followed left OTA1 dead (-29 dB). A 1 Gohm resistor in series with the inductor gives every configuration an operating point without stepping, and the inductor still opens the servo above 0.01 Hz.

## Gate current of the common-mode switches

With the servo through 10 Gohm, OTA2's output common mode sat 455 mV below vag in p1 and OTA1's 377 mV below in p2, the phase in which each OTA's refresh capacitors are shared with its control node (ota bench at tt, schematic). Each 0.3/0.4 um nMOS switch on the control-node side carried 11 pA of gate tunnelling current with its gate at vdd, more than the servo could return through 10 Gohm. In the running filter that current would charge the control node by about I T / Cr, 9 mV of common-mode error. The switches on the control-node side are now 0.15/0.13 um, and the precharge to the replica is one such nMOS in cmfb in place of a tgate, whose pMOS gate sat at vdd all the time.

## Reset counter under looser simulator tolerances

The transient benches were tried with looser options to cut CI time (hand runs of the step, offset, sine and idd decks of echolp, schematic cells). With reltol=5e-4 the counted reset opened after one period instead of four, and with reltol=1e-3 it glitched and rst rose again at 504 us. With method=trap at ss_cold in a mismatch sample, q1 to q5 all rose within 0.1 us of pd falling, so the reset opened at the release. f0, Q, the DC gain, the offset and the release ring still stayed within a tenth of their limits in every case, so a comparison of figures alone would have taken these options. With the options of the configuration (gear, reltol=1e-4, chgtol=1e-16) the reset opens at 259.5 us at every corner and sample run.

That counter shifted five transmission-gate flops on the fall of p2d, with ck and ckb made from p2d by two inverters, so master and slave gates were both partly on while ck and ckb crossed; its latches kept their state on nodes of 2 to 3 fF, 2 to 4 fC of charge, and the slave's storage node shared its charge with the master's NAND output, which sits inside the master's own loop.

Mended in six steps, each run with clkgen_block (schematic, both passes: pd released mid-period and 15 ns before a rising clk edge) at tt, ss_cold, ss_hot and ff_hot under the configuration's options and under each of method=trap, reltol=1e-3 and chgtol left at its default, one at a time (`make counter-options`; the first steps partly by hand runs of the same deck).

1. Masters open while p1 is high and slaves while p2d is high, so the non-overlap gap of the phases (60 to 103 ns) separates every master from its slave; three output latches, open in a window from a p2d fall to the rise of clear2, pass stages 1, 2 and 4 on to prech, tie and rst in the gap before a p1. Right under the configuration's options at the four corners. Under trap at ss_hot three shut masters fell together in one time step at 6.0018 periods, with no edge on their clocks or inputs; under reltol=1e-3 the count was wrong at every corner (the reset opened 0.3 to 3.8 periods after the release).
2. Every latch taking its input through a clocked inverter, so that a stage loads the next only with a gate, with 10 fF and then 100 fF of storage. Right under trap at ss_hot; under reltol=1e-3 at tt a shut master and a shut slave, 10 fF each, changed state together in one 3 ns step, which needs 4 uA that no device in the run delivered. The inner nodes of the clocked inverters float whenever clock and data devices are both off.
3. Transmission-gate latches again, each driving the next stage from an inverter outside its loop, so the charge shared with the next stage never reaches a loop. With 10 fF of storage right under the configuration's options and trap at the four corners, wrong under the default chgtol at tt, ss_cold and ff_hot (reset after 1.3 to 2.8 periods): with the default chgtol of 1e-14 C a latch holding 10 to 30 fC lies within the charge tolerance of the truncation check. With 100 fF, right under the default chgtol too, but under reltol=1e-3 the runs at ss_cold and ff_hot stopped with "timestep too small" at node enable2, and in a mismatch sample at ss_cold (sample 10 of `make counter-mc`) the operating point failed with every node at nan. Each latch's power-down clear was a NAND with pdb, and in power-down the node between its two nMOS sat between two devices that were both off.
4. The clear is an nMOS from each storage node to vss, gate on pd, and the NAND an inverter, so no node of the counter is left between two off devices. In `make counter-mc` its operating point still failed in sample 5 at ss_cold, every node at nan and node enable1 named: the powered-down phase generator keeps such nodes of its own (between the two pMOS of enable1, and the nMOS stacks of p1n and of enable2 while clk is low). The clkgen block bench now starts from zero with pd high (uic), as every filter bench does, and reads its glitch and overlap figures from half a period on; sample 5 then runs and counts right. Right under the configuration's options, trap and the default chgtol at the four corners and under reltol=1e-3 at ss_cold, ss_hot and ff_hot (4.3019, 4.3023, 4.3010 periods), but under reltol=1e-3 the run at tt stopped with "timestep too small" at node enable2 at 183 us, after the first pass had counted right. In the whole filter under reltol=1e-3, the step of echolp at ss_cold opened the reset at 137.45 us, 1.92 periods after the release: masters 3 and 4 rose together at 2.2517 periods after the start, while p1 was low and the input of master 4 was low, 1.5 ns before p2d fell (a hand run of the same deck to 300 us that saved the counter's nodes, average time step 130 ns); the step of echolp_fd at ss_cold stopped with "timestep too small" at node iref at 199 us.
5. The delays' capacitors linear. The stop at tt came 155 ns after a rising clk edge, while nothing moved but the slow ramp of guard2 through its capacitor, a pMOS gate whose capacitance steps as the gate passes the threshold. A hand run of the saved deck with ideal capacitors in the four delays finished; MIM capacitors of 4.2 um (late delays) and 3.4 um (gaps) squares to vss keep the gaps and late delays within 5% of the gate capacitors' at tt (gap_ns 65.6 against 66.3, late_max_ns 82.4 against 85.1), and the run at tt then finished and counted right. The run at ff_hot under reltol=1e-3 then counted wrong (reset after 3.30 periods): in one accepted time step of 3 ns, the shut slave s1 rose from 0 to 0.74 V, and the shut output latch o1 with it, while p2d was low, p2db high and the window closed, 7 ns before p2db began to fall; m1 had done the same 7 ns before the p1 that should have loaded it. A shut latch with feedback has a second stable state, and in that step its feedback gate supplies the current that the jump takes, so the point satisfies the circuit equations; under reltol=1e-3 the truncation check let it pass. Masters 3 and 4 in the step of echolp at ss_cold had risen the same way.
6. Latches without feedback: each storage node takes its input through a transmission gate onto 100 fF and is read by an inverter and a buffer, so a latch has one solution for each stored charge. Once counted, every latch is rewritten every period (stage 1 from vdd, each other from the stage before); between refreshes leakage moves an output latch, which holds longest, by 115 mV at ff_hot and 3 mV at tt, against a reading inverter that switches near vdd/2. clkgen_block prints that drift as hold_mv, and the own row reset_hold holds it at 300 mV. The counter needs the clock to run while pd is low, as the whole filter does. This is the counter that ships.

| options | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| configuration (gear, reltol 1e-4, chgtol 1e-16) | 4.3014 / 4.0017 | 4.3021 / 4.0023 | 4.3025 / 4.0027 | 4.3012 / 4.0014 |
| method=trap | 4.3014 / 4.0017 | 4.3021 / 4.0023 | 4.3025 / 4.0027 | 4.3012 / 4.0014 |
| reltol=1e-3 | 4.3013 / 4.0016 | 4.3020 / 4.0023 | 4.3024 / 4.0027 | 4.3012 / 4.0014 |
| chgtol default (1e-14) | 4.3014 / 4.0017 | 4.3021 / 4.0023 | 4.3025 / 4.0027 | 4.3012 / 4.0014 |

rst_periods / rst_periods_near of clkgen_block (schematic) on the sixth counter, the reset's opening in clock periods after pd falls in the two passes (4.3 and 4.0 designed). prech_periods and tie_periods read 1.30 and 2.30 (1.00 and 2.00 in the second pass) in every run, and hold_mv 2.9 to 3.2 mV at tt, 0.1 to 1.2 mV at ss_cold and ss_hot and 115.3 to 115.5 mV at ff_hot. Runs: build/cg-corners (configuration) and build/tolerance/clkgen-trap, -reltol and -chgtol.

In 30 mismatch samples at ss_cold with the configuration's options (`make counter-mc`, schematic, sixth counter) every sample counts right: rst_periods 4.3020 to 4.3021, rst_periods_near 4.0023 to 4.0024, prech_periods 1.3020 to 1.3021, tie_periods 2.3020 to 2.3022, the reset opening 6.0 to 7.2 ns after p2 or p2d falls and 79.8 to 86.8 ns before p1 rises, gap_ns 86.2 to 92.1 ns, rst_glitch_mv at most 4.3e-6 mV and hold_mv 0.73 to 0.80 mV. Run: build/counter-mc.

One step run of each product at tt and ss_cold under each of the three options, on the sixth counter (`make counter-options-step`, schematic cells, echolp with its extracted OTA, echolp_fd still with the fixed v1 load that it has since lost; pd released at 20 us), read with benches/ringfit.py:

| options | echolp tt | echolp ss_cold | echolp_fd tt | echolp_fd ss_cold |
|---|---|---|---|---|
| method=trap | 259.50 us, once | 259.53 us, once | 259.50 us, once | 259.53 us, once |
| chgtol default | 259.49 us, once | 259.53 us, once | 259.49 us, once | 259.53 us, once |
| reltol=1e-3 | 259.49 us, once | stopped at 229 us | 259.49 us, once | 259.53 us, once |

Each cell gives the reset's last fall (reset_open_us) and how often it crossed its midpoint from its first fall on (reset_edges); 259.5 us is the count's opening for this release. In every run that finished f0, Q and the DC gain read 1440.03 to 1440.08 Hz, 19.05 to 19.08 and within 0.0002 dB for echolp, and 1440.15 to 1440.28 Hz, 19.11 to 19.20 and within 0.0008 dB for echolp_fd. Runs: build/tolerance/step-* and step-fd-*.

Still open under reltol=1e-3: the step of echolp at ss_cold stopped with "timestep too small" at node iref at 229.085 us, at a rising edge of p2 3.43 periods after the release, before the count was full; the counter had counted right up to there. A hand run of the same deck to 229.1 us showed the whole phase-2 chain switching in one accepted step of 3.6 ns, and the node between the two 10 um pMOS of the delay2 pull-up, which turn off together, at 1.88 V with vdd at 1.08 V. One pMOS of 20 um length in place of each pair let that step run to its end and count right (reset at 259.52 us, once), but clkgen_block under it then stopped with "timestep too small" under reltol=1e-3 at ss_cold (node p1n, 183.3 us) and under the default chgtol at tt (node enable2, 122.2 us), so the pairs stay and the stop of that step run is listed in signoff/pending. These stops are failures of the simulator's time step at phase edges, not counts: the counter counts right in every run that finished under every option.

## clkgen block bench at 1.2 V at every corner

The clkgen block bench set `.param vdd=1.2` after the corner's own vdd in the run deck, and the later one won, so every clkgen_block figure up to the counter's redesign was made at 1.2 V, at ss_cold and ss_hot (1.08 V) and at the crossings alike. The line is removed, and the bench now runs at each corner's supply; its figures in doc/crossings.md and in the tables are from runs after the change.

## Operating points of the ota bench in mismatch

In the clean-clone run on commit f37ab49 the ota bench of echolp_fd found no operating point in mismatch sample 20 at ss_cold. ngspice fell back on a transient operating point, in which the 1e12 H inductors of the servos hold them off, and the sample was measured with its output common mode 161 mV below vag. A servo of gain 5 within 0.5 V of crep, in place of gain 20 within 0.3 V, with the control nodes started at 0.3 V, gives that sample an operating point without stepping, and all 30 samples at ss_cold converge so (ota bench at ss_cold, 30 samples, schematic).

Not mended yet: in a run of the same bench with 30 mismatch samples at tt, which no row asks for, 10 samples still fell back on the transient operating point, with each of the servo and option changes tried (gmin=1e-12, more gmin and source steps, a linear servo).

A repeat on the counter of clkgen that ships (`signoff sim signoff/echolp_fd.toml ota --corner tt --samples 30`, schematic) gave the same 10 samples: in each, all four of the operating point's methods failed (direct, dynamic and true gmin stepping, source stepping) in one held configuration, p1 in samples 2, 3, 6, 10 and 18 and p2 in samples 15, 16, 20, 21 and 27, never in the reset, and that configuration's nine analyses (its operating point and eight ac runs) took the transient fallback. Seven of the ten then read the output common mode between -143 and -307 mV; samples 2, 18 and 20 read -1.2, -3.5 and -1.0 mV. The other 20 samples converged by dynamic gmin stepping. The fallback is therefore a wrong measurement, not a slow one. The ota bench now counts the analyses whose operating point came from the transient fallback (op_transient, from the run's log), and the own rows ota_op_direct and ota_op_direct_mc hold it at 0 at the four corners and in the 30 samples at ss_cold, so a sample measured that way fails where the bench runs in CI instead of passing with a servo that never acted. tt mismatch is not run in CI, and its 10 samples stay unmended.

In the first clean-clone run with the extracted ota_fd (commit da20221), sample 18 at ss_cold fell back on the transient operating point in the p1 configuration, and ota_op_direct_mc failed with 5 analyses so measured (output common mode -45 mV, a sink at 1525 nA). The extracted netlist draws the mismatch in another order than the schematic, so its samples are others. A hand run of that configuration converged by dynamic gmin stepping with itl1=1000 in place of the default 100 DC iterations (output common mode 2.6 mV), and failed as before with more gmin and source steps alone. The ota bench of echolp_fd now sets itl1=1000.


The other order, with the long devices at vdd and the switch beside the capacitor, keeps the inner nodes at vdd while the switch is off, but their charge then pours into the capacitor when it closes. clkgen_block read the gaps 20.3, 41.3, 46.1 and 13.4 ns at the four corners (build/clkgen-b, schematic), a third of the design value, so the switch sits at the rail.

Under `make counter-options` (commit 9083f41) the mended clkgen_block counted right at the four corners under method=trap, under reltol=1e-3 and under method=trap with the default chgtol. Under gear with the default chgtol its run at ss_cold stopped with a time step too small at node clk at 152.811 us, 0.22 us after a clk edge, and the same run folder with the clkgen of 2aa519c ran to its end. clkgen_block then took the filter benches' breakpoints (next section), and under gear with the default chgtol it counts right at the four corners (`signoff sim signoff/echolp.toml clkgen_block --corner tt,ss_cold,ss_hot,ff_hot --schematic`, commit e950841).

## Time step stops at iref under looser simulator options

With the counter mended, every filter bench of both products was run under the default chgtol, method=trap, reltol=1e-3 and combinations of them (make options, doc/ci_time.md). echolp ran through under each of them except reltol=1e-3, where its step at tt and one settle mismatch sample stopped. echolp_fd stopped in many runs under every looser set (13 of 40 under method=trap with the default chgtol, among them step, sine, settle, idd, offset and release runs at several corners), each with "timestep too small" at iref, mostly just after a phase edge. A hand run of the stopped offset sample (ss_cold, sample 1, default chgtol, stop at 107.0 us) stopped at the same time with itl4=100 and earlier (76.5 us) with chgtol=1e-15, and ran past that time once the benches' 20 um MIM unit at iref, whose 55 mOhm series resistor puts a node with a time constant of some 30 fs behind iref, was a plain 0.6 pF capacitor. A second pass with the plain capacitor still stopped echolp_fd runs at iref, under the default chgtol (step at ss_cold, sine at ss_hot, an offset and both settle samples at ss_cold) and under method=trap with it (sines and steps at ss_cold and ss_hot, both offset samples), only at other times. The MIM unit therefore stays. echolp, whose 32 study runs all finished under method=trap with the default chgtol, took those options for one clean-clone run (commit da20221), and there its settle sample 24 at ss_cold stopped the same way at 107.0 us, one of the 30 samples that the study did not run. Both products therefore keep gear with chgtol=1e-16, under which every run of the study and of CI finished.

What the stop is was found afterwards, on echolp's settle sample 24 at ss_cold rerun by hand under method=trap with the default chgtol (stop at 107.019 us, as in CI) and on echolp_fd's settle sample 15 at ss_cold (stop at 0.952 us, in the supply ramp). With `set ngdebug` ngspice reports the solution of every retry of the failed step as nan at iref. iref is named in every stop only because it is the first node of the matrix that no voltage source holds, and the convergence test reports the first node that fails; a nan solution fails everywhere. In both runs the nodes moving fastest at the stop were clkgen's gap and late delay nodes (guard, delay and busy), in the ramp after a clock edge, reached after the step had grown to 18 ns. In ngspice's public source (its OSDI load, read there and not in the build on this machine) OSDI devices, the kit's PSP transistors among them, are evaluated at the last Newton iterate, where the built-in devices start a new step from the accepted history; once one iterate of a step has gone to nan, every shorter retry then starts from nan as well, which is what the step falling to 1.25e-19 s shows. Under gear with chgtol=1e-16 the steps at those edges stay short, and no run of the study or of CI has stopped.

Remedies tried on echolp_fd's settle at ss_cold with its 30 mismatch samples (build under /tmp, schematic clkgen, extracted ota_fd), where method=trap with the default chgtol stopped 14 of 31 runs: xmu=0.4 stopped 2 of the first 9 runs to end, newtrunc 4 of 9, itl4=40 4 of 9, cshunt=1e-17 4 of 23, and plain 17, 27 and 100 fF capacitors in place of every MIM capacitor of clkgen 10 of 31. None is taken. A stopped run voids its bench in signoff, and rerunning a stopped transient under the tighter options inside the deck would hide the stop from the sign-off, so that is not done either.

## Pumped node in clkgen's delay pull-ups

The late and gap delays of clkgen charged their MIM capacitor through two pMOS of 10 um length in series, both switched by the same gate. When both turned off together, the channel charge of the two long devices went into the node between them, which nothing else held. clkgen_block read that node 0.90 V above vdd at tt and 0.88 V at ss_cold (pullup_over_mv, a figure added to the bench for it, run on a copy of the old clkgen at commit 2aa519c, schematic). On silicon it would forward-bias its junction to the well every period. It did not cause the time-step stops (next section).

Fix: each pull-up is a minimum pMOS switch at vdd followed by the two 10 um pMOS with their gates on vss, always on. The long devices set the current as before, their inner nodes always have a path to the capacitor node, and the switch's channel charge is some 0.5 fC. clkgen_block (`signoff sim signoff/echolp.toml clkgen_block --corner tt,ss_cold,ss_hot,ff_hot --schematic`) now reads the inner nodes at most 76, 55, 60 and 98 mV above vdd at the four corners. The gaps moved from 65.6, 90.2, 110.1 and 56.9 ns to 67.4, 92.9, 113.1 and 57.9 ns and the late delays from 82.4, 116.3, 141.6 and 69.7 ns to 84.2, 119.0, 144.6 and 70.8 ns (3% or less). The count is unchanged (rst_periods 4.3012 to 4.3025, rst_periods_near 4.0015 to 4.0028, prech and tie periods as before), hold_mv is 3.2, 0.7, 1.2 and 115.5 mV, and clkgen's running current 33.6, 26.9, 28.9 and 111.0 nA against 34.3, 27.5, 29.5 and 110.3 nA.

### Breakpoints at clkgen's edges

The stops fall about 0.2 us after a clk edge, about 0.2 us after the pd release and in the supply ramp, which is where clkgen's late delays end and the other phase rises. ngspice's step control judges charge against chgtol, 10 fC by default, and clkgen's inner nodes (a few fF each) switch far below it, so under the default the step grows to 18 to 70 ns across those edges, and Newton fails in the long step that takes a whole edge. Hand runs of the run folder of echolp_fd's settle sample 19 at ss_cold (trap, default chgtol, extracted ota_fd) show it. With the clkgen of commit 2aa519c and the bench frame of that commit the run stops at 0.356 us, in the supply ramp, after 34 accepted points and 4.3 s of analysis. With breakpoint sources added to the frame it runs to its end with 6880 accepted points, against 12,687 for the reference options.

The breakpoints are the corners of three PWL sources in benches/breakpoints.sp, which the bench frame includes, each on a node of its own with 1 Mohm to ground and connected to nothing else: every 10 ns through the supply ramp, and every 25 ns from 40 to 340 ns after the pd release and after each clk edge (a PWL repeated every half clock period). They keep the steps at those edges to 25 ns or less and restart each at a tenth of the corner spacing. The windows hold clkgen's latest rising phase at every sign-off corner (212 ns after the falling one at ss_cold, 258 ns at ss_hot, clkgen_block, schematic). Every bench that simulates clkgen reads them, clkgen_block since it stopped once under gear with the default chgtol without them (above).

The breakpoints make the stops rare, not impossible, because the stop depends on the exact sequence of steps. With corners every 20 ns through the supply ramp, the first remedy tried, echolp_fd's settle at ss_cold (`signoff sim` of the settle bench with 30 samples under method=trap and the default chgtol, build/val on commit 372ad3d, mended clkgen) stopped 1 of 31 runs: sample 21, at 0.968 us with vdd at 1.045 V, after accepted steps of 1.1, 2.2 and 4.5 ns and a failed one of about 9 ns, every retry's solution nan at iref (`set ngdebug`). The same folder ran to its end with corners every 10 ns in the ramp, and to 3 us (the length checked) with the clkgen of 2aa519c and 20 ns corners, and with no breakpoints at all. The ramp's corners are therefore 10 ns apart. Whether an option set is taken rests on the runs of the validation set in doc/ci_time.md, in which no run may stop.

Under method=trap with the default chgtol and these breakpoints, a clean-clone run of .ci/run on commit 9083f41 (empty HOME, ended early once a stop was seen) had finished 83 of echolp's 88 started runs and 55 of echolp_fd's 62 when one stopped: echolp's offset sample 3 at ss_cold, at 412.2 us, 0.2 us after a clk edge and inside a breakpoint window, where the step was already held at 25 ns or less. Rerun by hand from its run folder to 0.45 ms, the same deck ran through with corners every 10 ns in the windows (4797 accepted points), under gear with the default chgtol (4673), under trap with chgtol=1e-15 (5734), under trap with trtol=1 (5973) and under gear with chgtol=1e-15 (7313). The trapezoidal rule leaves the stiffest modes of the circuit undamped, the node behind the 55 mOhm series resistor of each of the filter's cap_cmim units among them, and gear damps them, which is a likely reason why trap stopped more runs than gear in every comparison so far. Both products therefore took gear with the default chgtol and the breakpoints, and under it a clean-clone run on commit e950841 stopped echolp_fd's step at tt at 1083.5 us, 0.14 us after a clk edge and inside a breakpoint window. Both products keep gear with chgtol=1e-16, under which no run has stopped, and the breakpoints (doc/ci_time.md, section Looser options with breakpoints). Under trap, `make crossings` on 9083f41 (55 runs) and echolp's settle samples at ss_hot (28 of 31 ended when that run was ended) did not stop.

## Operating point of echolp's ota bench without the direct attempt

echolp's ota bench took noopiter for one clean-clone run (commit 2dd3744), which passed, to go straight to gmin stepping as echolp_fd's does. In the next one (739b535), after the extracted wiring capacitors were written in a sorted order, mismatch sample 12 at ss_cold failed dynamic and true gmin stepping, source stepping and the transient operating point in its p2 configuration, with nan on every node, and ota_gain_mc was not measured. The same 30 samples on the same extraction passed with the direct Newton attempt first (signoff sim of the ota bench at ss_cold, 30 samples, build under /tmp), so echolp's bench keeps it. echolp_fd's bench keeps noopiter: its 34 runs passed in both clean-clone runs.

## Model: summing-node parasitic from a mismatch sample

The yield estimate first inferred the summing nodes' parasitic from each mismatch sample's own block figures, as the error budget does from a run without mismatch. A sample's gm at 1 Hz does not follow its transconductance at the bench crossover, so the inferred capacitance took up the sample's mismatch, and where it came out below zero no step could be predicted and the estimate stopped. Applied to the samples of `make yield` on commit 4be4c2a (summing_parasitic on each sample's block figures, model, extracted OTAs) it ranges from -1.82 to 2.21 pF over echolp's 120 samples and from -0.82 to 1.93 pF over echolp_fd's, with 49 and 24 samples below zero. Fix: the parasitic of each corner comes from the product's run without mismatch at that corner (0.23 to 0.31 pF in echolp and 0.34 to 0.48 pF in echolp_fd in the same run), and each sample keeps its own gm, slew currents and poles.

## Time-step stop in a long run at tt before the first breakpoint

The clock-stop bench of echolp first held its clock from 12 ms after the release (commit 5aaaa01, method=trap with the default chgtol and the breakpoints of benches/frame.sp, extracted OTA). Both runs at tt, the clock to be held high and held low, stopped with a time step too small at iref at 8.713 ms. Up to the stop the two runs are the same circuit and sources, so they stopped at the same point. It lies 39.8 ns after the start of a falling clk edge, 20 ns after the edge has ended and just before the frame's first breakpoint at 40 ns, so the first 20 ns after each edge are left to the step control. The same runs at ff_hot went to their end (14.6 ms). The longest filter run of CI, the sine, lasts 6 ms.

The bench then stopped its clock 8.4 ms after the release (commit 332ec00). Both products have since gone back to gear with chgtol=1e-16 (signoff/echolp.toml), under which the bench holding its clock from 12 ms ran to its end at tt and ff_hot (commit b8c078b), so it holds the clock from there again.
