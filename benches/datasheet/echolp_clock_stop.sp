echolp datasheet figures: the clock stopped for 1 ms while the filter runs
.include cells/echolp.spice
.param tclk = {1/16384}
.param trel = 20u
.param nrun = 196
.param stophigh = 1
.param thold = 1m
.param tafter = 1.6m
.param tresume = {tclk/4 + (nrun + stophigh)*tclk + thold}
.csparam tend = {tresume + tafter}
.include benches/frame.sp

* POWER-DOWN RELEASE
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0)
rpd pdsrc pd 1k

* CLOCK THAT STOPS
* The frame's clock on node clk is left unused. The filter takes its own from three sources in series:
* nrun pulses, the pulse that stays high for thold longer when stophigh is 1, and the clock again from
* tresume on, so that either level lasts exactly thold longer than its half period.
vrun runsrc 0 pulse(0 {vdd} {tclk/4} 20n 20n {tclk/2-20n} {tclk} {nrun})
vlong longsrc runsrc pwl(0 0 {tclk/4+nrun*tclk} 0 {tclk/4+nrun*tclk+20n} {stophigh*vdd}
+ {tresume-tclk/2} {stophigh*vdd} {tresume-tclk/2+20n} 0)
vresume clkstopsrc longsrc pulse(0 {vdd} {tresume} 20n 20n {tclk/2-20n} {tclk})
rclkstop clkstopsrc clkstop 1k

* TIME STEP BREAKPOINTS AFTER THE STOP
* The breakpoints of benches/breakpoints.sp follow the frame's clock, which the resumed clock no longer
* matches, so this source repeats their clock windows from the edge that resumes it on (every 25 ns from 40
* to 340 ns after each edge).
vbpstop bpstop 0 pwl(0 0 40n 0 65n 1m 90n 0 115n 1m 140n 0 165n 1m 190n 0 215n 1m 240n 0 265n 1m 290n 0
+ 315n 1m 340n 0 {tclk/2} 0 r=0 td={tresume-stophigh*tclk/2})
rbpstop bpstop 0 1meg

* FILTER AND ADC SAMPLING CAPACITOR
xdut vdd 0 vin vout vag iref clkstop pd echolp
xcadc vout 0 cap_cmim w=36.5u l=36.5u

* PREVIOUS STAGE
vin insrc 0 {vdd/2}
rin insrc vin 10k

.control
save v(clkstop) v(pd) v(vin) v(vout) v(vag) v(xdut.rst) v(xdut.xclk.o4) v(xdut.xclk.s4) v(xdut.xclk.m4) v(xdut.xclk.s1) v(xdut.xclk.m1)
set wr_singlescale
set wr_vecnames
tran 0.2u $&tend 0 1u uic
wrdata stop.dat v(clkstop) v(pd) v(vin) v(vout) v(vag) v(xdut.rst) v(xdut.xclk.o4) v(xdut.xclk.s4) v(xdut.xclk.m4) v(xdut.xclk.s1) v(xdut.xclk.m1)
rusage time
.endc
.end
