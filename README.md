# echolp

echolp is a micropower switched-capacitor second-order low-pass filter for the sensing channel of an implantable pacemaker, on IHP SG13G2. It conditions heart-signal pulses before the ADC. Its poles sit at 1440 Hz with Q = 19.2 for a 16384 Hz clock, its DC gain is 1, and it runs from 1.08 to 1.32 V over 0 to 70 C on a few microamps. Every block is transistors: two weak-inversion folded-cascode OTAs, a cascode bias mirror, a non-overlapping clock generator with a counted reset release, complementary switches and cap_cmim unit arrays.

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
  iref -----> bias ----> 200 nA to each OTA, off in power-down
```

The non-inverting inputs of both OTAs sit at vag, and the plates of each switched capacitor go to vag in the phase in which it is not transferring. Summing-node switches take the early phases p1 and p2 and signal-side switches the late ones, so the summing node always opens first. After pd falls, clkgen holds both integrators reset (each OTA a follower) for five p2d pulses and opens the reset just before a p1.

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

RESULTS_TABLE

## Tools

The project needs ngspice, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with the packages of requirements.txt, GNU make, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/echolp.toml` runs every bench at the corners of the specification, with the mismatch samples, and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet figure and every part not built yet.

## Use

| Command | What it does |
|---|---|
| `make step` | runs the filter's step response at tt and prints f0, Q and DC gain |
| `make test` | runs what CI runs: pytest, then `signoff run` whole, then prints signoff/pending |
| `make budget` | writes the error budget, doc/budget.md |
| `make top` | types out cells/echolp.spice from the unit counts of the budget |
| `make blocks` | runs the block benches at tt, ss_cold and ff_hot |

A corner other than tt is chosen with `make step CORNER=ss_cold`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (ota, bias, clkgen, tgate), and the generated top netlist with its generator |
| benches/ | ngspice decks of the filter, the block benches under blocks/, and the measurement scripts |
| model/ | the error budget |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| doc/ | the error budget, the design review, the design failures and the CI time |

The reference documents are "Micropower Switched-Capacitor Circuits" (E. Vittoz) and a lecture on switched-capacitor circuits (P. Hasler). Neither is in the repository.
