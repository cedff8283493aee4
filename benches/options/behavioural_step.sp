echolp step response with its input from a behavioural source
.include cells/echolp.spice
.param tclk = {1/16384}
.param trel = 20u
.param tstep = {trel + 16*tclk + 0.25*tclk}
.include benches/frame.sp

* POWER-DOWN RELEASE
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0)
rpd pdsrc pd 1k

* FILTER AND ADC SAMPLING CAPACITOR
xdut vdd 0 vin vout vag iref clk pd echolp
xcadc vout 0 cap_cmim w=36.5u l=36.5u

* 100 MV STEP THROUGH AN E SOURCE
* The step deck's pwl source replaced by an expression of time, as a model of the previous stage would give it.
einp insrc 0 vol='vdd/2 + 0.1*min(max((time - tstep)/1u, 0), 1)'
rin insrc vin 10k

.control
save v(clk) v(vin) v(vout) v(vag) v(xdut.rst)
tran 0.2u 2.3m 0 1u uic
set wr_singlescale
set wr_vecnames
wrdata step.dat v(clk) v(vin) v(vout) v(vag) v(xdut.rst)
rusage time
.endc
.end
