echolp settling of each integrator to 0.1 percent of a 200 mV step
.include cells/echolp.spice
.param tclk = {1/16384}
.param nrel = 4
.param trel = 20u
.param tedge = {tclk/4 + nrel*tclk}
.csparam tstop = {tedge + 2*tclk + 2u}
.param vstep1 = {0.2*139/83}
.param vstep2 = {0.2*169/83}
.include benches/frame.sp

* POWER-DOWN RELEASE
* The reset opens at the clk edge tedge, the start of the first p1 after it.
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0)
rpd pdsrc pd 1k

* OTA1 STEPS
* Cin samples vstep1 in the last p2 of the reset, so v1 rises 200 mV in the first p1. In the second p1
* Cfb also brings back 83/139 of the 200 mV that OTA2 added to vout, so the input takes the rest.
vin insrc 0 pwl(0 {vdd/2} {trel} {vdd/2} {trel+1u} {vdd/2+vstep1}
+ {tedge+tclk/4} {vdd/2+vstep1} {tedge+tclk/4+1u} {vdd/2+0.2-vstep1}
+ {tedge+5*tclk/4} {vdd/2+0.2-vstep1} {tedge+5*tclk/4+1u} {vdd/2})
rin insrc vin 10k

* OTA2 STEPS
* A 200 mV step at OTA2 through v1 would need v1 outside its swing, so Ccpl samples a bench source.
vdrv drvsrc 0 pwl(0 {vdd/2} {trel} {vdd/2} {trel+1u} {vdd/2+vstep2}
+ {tedge+3*tclk/4} {vdd/2+vstep2} {tedge+3*tclk/4+1u} {vdd/2-vstep2}
+ {tedge+7*tclk/4} {vdd/2-vstep2} {tedge+7*tclk/4+1u} {vdd/2})
rdrv drvsrc drive 10k

* FILTER CORE, CLOCK GENERATOR AND ADC SAMPLING CAPACITOR
xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb prech tie tieb vdd 0 clkgen
xdut vdd 0 vin vout vag iref pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb v1 v1 drive x1 vout x2 echolp_core
xcadc vout 0 cap_cmim w=36.5u l=36.5u

* CCPL LOAD ON V1
* Ccpl samples the bench source here, so a plate of the same 6.19 pF, switched as Ccpl is, keeps OTA1's load in p1.
xsdv v1 dccb p1d p1db vdd 0 tgate
xsdag dccb vag p2d p2db vdd 0 tgate
xsdtag dcct vag p1 p1b vdd 0 tgate
xsdtx dcct vag p2 p2b vdd 0 tgate
xdccpl dcct dccb cap_cmim w=64.2u l=64.2u

.control
save v(v1) v(p1) v(vout) v(p2) v(rst)
tran 10n $&tstop 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(v1) v(p1) v(vout) v(p2) v(rst)
rusage time
.endc
.end
