Short differential step response of echolp_fd for the model's f0
.include cells/echolp_fd.spice
.param tclk = {1/16384}
.param trel = 20u
.param tstep = {trel + 6*tclk + 0.25*tclk}
.include benches/frame.sp

* POWER-DOWN RELEASE
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0)
rpd pdsrc pd 1k

* FILTER AND ADC SAMPLING CAPACITORS
xdut vdd 0 vinp vinn voutp voutn vag iref clk pd echolp_fd
xcadcp voutp 0 cap_cmim w=36.5u l=36.5u
xcadcn voutn 0 cap_cmim w=36.5u l=36.5u

* 100 MV DIFFERENTIAL STEP FROM THE PREVIOUS STAGE
* The step comes two periods after the reset opens, and the run stops 21 samples after it, one more than
* the ring fit needs.
vinp insrcp 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+1u} {vdd/2+0.05})
rinp insrcp vinp 10k
vinn insrcn 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+1u} {vdd/2-0.05})
rinn insrcn vinn 10k

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(vag) v(xdut.rst)
tran 0.2u 1.7m 0 1u uic
set wr_singlescale
set wr_vecnames
wrdata step.dat v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(vag) v(xdut.rst)
rusage time
.endc
.end
