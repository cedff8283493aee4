* SUPPLY AND REFERENCES
* Every transient runs with uic from a supply, reference and vag that ramp up over the first
* microsecond. The operating point of a powered-down filter failed in one mismatch sample at ss_cold,
* and from zero every node is defined by power-down long before the release.
vdd vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 1u 100n)
* The reference's output and its wiring. Without it a mismatch sample at ss_cold stopped with a time
* step too small at iref 6 ns into the power-down release, where the bias cell lets go of iref.
xciref iref 0 cap_cmim w=20u l=20u
vagsrc agsrc 0 pwl(0 0 1u {vdd/2})
ragsrc agsrc vag 1k
xcag vag 0 cap_cmim w=100u l=100u

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {tclk/4} 20n 20n {tclk/2-20n} {tclk})
rclk clksrc clk 1k

* TIME STEP BREAKPOINTS
* clkgen's delay stages switch nodes of a few fF, whose charge lies far below ngspice's default chgtol, so
* without help the step control lets one long step take a whole phase edge and Newton fails in it
* ("timestep too small" at iref, doc/failures.md). The corners of these sources, each on a node of its own
* and tied to nothing else, hold the step at 25 ns or less where clkgen's late delays and gaps end at every
* corner: every 20 ns through the supply ramp, and every 25 ns from 40 to 340 ns after the pd release and
* after each clk edge.
vbpramp bpramp 0 pwl(0 0 20n 1m 40n 0 60n 1m 80n 0 100n 1m 120n 0 140n 1m 160n 0 180n 1m 200n 0 220n 1m
+ 240n 0 260n 1m 280n 0 300n 1m 320n 0 340n 1m 360n 0 380n 1m 400n 0 420n 1m 440n 0 460n 1m 480n 0 500n 1m
+ 520n 0 540n 1m 560n 0 580n 1m 600n 0 620n 1m 640n 0 660n 1m 680n 0 700n 1m 720n 0 740n 1m 760n 0 780n 1m
+ 800n 0 820n 1m 840n 0 860n 1m 880n 0 900n 1m 920n 0 940n 1m 960n 0 980n 1m 1000n 0 1020n 1m 1040n 0 1060n 1m
+ 1080n 0 1100n 1m)
rbpramp bpramp 0 1meg
vbprelease bprelease 0 pwl(0 0 {trel+40n} 0 {trel+65n} 1m {trel+90n} 0 {trel+115n} 1m {trel+140n} 0
+ {trel+165n} 1m {trel+190n} 0 {trel+215n} 1m {trel+240n} 0 {trel+265n} 1m {trel+290n} 0 {trel+315n} 1m
+ {trel+340n} 0)
rbprelease bprelease 0 1meg
vbpclk bpclk 0 pwl(0 0 40n 0 65n 1m 90n 0 115n 1m 140n 0 165n 1m 190n 0 215n 1m 240n 0 265n 1m 290n 0 315n 1m
+ 340n 0 {tclk/2} 0 r=0 td={tclk/4})
rbpclk bpclk 0 1meg
