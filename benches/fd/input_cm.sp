echolp_fd differential step with the input common mode moved from vag
.include cells/echolp_fd.spice
.param tclk = {1/16384}
.param trel = 20u
.param tstep = {trel + 16*tclk + 0.25*tclk}
.param vicm = 0
.include benches/frame.sp

* POWER-DOWN RELEASE
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0)
rpd pdsrc pd 1k

* FILTER AND ADC SAMPLING CAPACITORS
xdut vdd 0 vinp vinn voutp voutn vag iref clk pd echolp_fd
xcadcp voutp 0 cap_cmim w=36.5u l=36.5u
xcadcn voutn 0 cap_cmim w=36.5u l=36.5u

* 100 MV DIFFERENTIAL STEP FROM THE PREVIOUS STAGE, ITS COMMON MODE AT VAG + VICM
vinp insrcp 0 pwl(0 {vdd/2+vicm} {tstep} {vdd/2+vicm} {tstep+1u} {vdd/2+vicm+0.05})
rinp insrcp vinp 10k
vinn insrcn 0 pwl(0 {vdd/2+vicm} {tstep} {vdd/2+vicm} {tstep+1u} {vdd/2+vicm-0.05})
rinn insrcn vinn 10k

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(vag) v(xdut.rst) v(xdut.x1p) v(xdut.x1n)
tran 0.2u 4m 0 1u uic

* SUMMING-NODE COMMON MODE
* Averaged over the last two milliseconds, after the step, in both phases.
let x1cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(vag)
let x1_cm = 1e3
meas tran x1_cm avg x1cm from=2m to=4m
if x1_cm lt 1e2
  let x1_cm_mv = x1_cm*1e3
  echo "x1_cm_mv = $&x1_cm_mv"
else
  echo "x1_cm_mv = failed"
end
set wr_singlescale
set wr_vecnames
wrdata step.dat v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(vag) v(xdut.rst)
rusage time
.endc
.end
