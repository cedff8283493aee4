echolp supply current, running and powered down
.include cells/echolp.spice
.param tclk = {1/16384}
.param trel = 100u
.csparam trel = {trel}
.csparam tclk = {tclk}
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

.control
save i(vdd) v(vout)
tran 0.2u 1.08m 0 1u uic
let run_from = trel + 6*tclk
let run_to = trel + 16*tclk
let off_from = trel/2
let off_to = trel*0.95
meas tran idd_run avg i(vdd) from=$&run_from to=$&run_to
meas tran idd_off avg i(vdd) from=$&off_from to=$&off_to
let idd_ua = -idd_run*1e6
let idd_pd_na = -idd_off*1e9
echo "idd_ua = $&idd_ua"
echo "idd_pd_na = $&idd_pd_na"
rusage time
.endc
.end
