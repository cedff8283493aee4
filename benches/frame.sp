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
.param tclkdelay = {tclk/4}
.include benches/breakpoints.sp
