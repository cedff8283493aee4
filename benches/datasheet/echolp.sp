echolp datasheet figures: power-down current, wake-up, input sampling and supply step
.include cells/echolp.spice
.param tclk = {1/16384}
.param trel = 20u
.param tpd = 1.6m
.param vwake = 0
.param supon = 0
.param tsup = {6.5*tclk}
.param dsup = {supon*(vdd > 1.25 ? -0.1 : 0.1)}
.include benches/frame.sp

* POWER-DOWN RELEASE AND RETURN
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0 {tpd} 0 {tpd+20n} {vdd})
rpd pdsrc pd 1k

* SUPPLY STEP
* Between the frame's supply and the filter's vdd pin, so that vag, iref and the clock stay as the frame
* gives them. The step goes towards the middle of the supply range, down at 1.32 V.
vsup vddf vdd pwl(0 0 {tsup} 0 {tsup+1u} {dsup})

* FILTER AND ADC SAMPLING CAPACITOR
xdut vddf 0 vin vout vag iref clk pd echolp
xcadc vout 0 cap_cmim w=36.5u l=36.5u

* PREVIOUS STAGE
vin insrc 0 {vdd/2+vwake}
rin insrc vin 10k

* Three runs from the same start. The first holds the input at vag and asserts pd after the fit window,
* the second takes a 100 mV input from before the release, and the third is the first with the supply
* step and without the power-down.
.control
save v(clk) v(pd) v(vin) v(vout) v(vag) v(xdut.rst) v(vddf) i(vdd) i(vsup) i(vin)
set wr_singlescale
set wr_vecnames
tran 0.2u 2.37m 0 1u uic
wrdata rest.dat v(clk) v(pd) v(vin) v(vout) v(vag) v(xdut.rst) v(vddf) i(vdd) i(vsup) i(vin)
alterparam vwake = 0.1
alterparam tpd = 1
reset
tran 0.2u 1.56m 0 1u uic
wrdata input.dat v(clk) v(pd) v(vin) v(vout) v(vag) v(xdut.rst) v(vddf) i(vdd) i(vsup) i(vin)
alterparam vwake = 0
alterparam supon = 1
reset
tran 0.2u 1.56m 0 1u uic
wrdata supply.dat v(clk) v(pd) v(vin) v(vout) v(vag) v(xdut.rst) v(vddf) i(vdd) i(vsup) i(vin)
rusage time
.endc
.end
