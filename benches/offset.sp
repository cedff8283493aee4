echolp output offset with the input at vag
.include cells/echolp.spice
.param tclk = {1/16384}
.param trel = 20u
.include benches/frame.sp

* POWER-DOWN RELEASE
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0)
rpd pdsrc pd 1k

* FILTER AND ADC SAMPLING CAPACITOR
xdut vdd 0 vin vout vag iref clk pd echolp
xcadc vout 0 cap_cmim w=36.5u l=36.5u

* PREVIOUS STAGE AT VAG
vin insrc 0 {vdd/2}
rin insrc vin 10k

* The run stops 21 samples after the counted reset opens, one more than the ring fit needs.
.control
save v(clk) v(vin) v(vout) v(vag) v(xdut.rst)
tran 0.2u 1.6m 0 1u uic
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(vin) v(vout) v(vag) v(xdut.rst)
rusage time
.endc
.end
