echolp_fd settling of each integrator to 0.1 percent of a 400 mV differential step
.include cells/echolp_fd.spice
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
* With the input plates joined, each Cin transfers half the differential input, so each side of the
* previous stage moves by vstep1 and v1p and v1n move 200 mV apart in the first p1. In the second p1
* Cfb also brings back 83/139 of the 400 mV that OTA2 added to the output, so the input takes the rest.
vinp insrcp 0 pwl(0 {vdd/2} {trel} {vdd/2} {trel+1u} {vdd/2+vstep1}
+ {tedge+tclk/4} {vdd/2+vstep1} {tedge+tclk/4+1u} {vdd/2+0.2-vstep1}
+ {tedge+5*tclk/4} {vdd/2+0.2-vstep1} {tedge+5*tclk/4+1u} {vdd/2})
rinp insrcp vinp 10k
vinn insrcn 0 pwl(0 {vdd/2} {trel} {vdd/2} {trel+1u} {vdd/2-vstep1}
+ {tedge+tclk/4} {vdd/2-vstep1} {tedge+tclk/4+1u} {vdd/2-0.2+vstep1}
+ {tedge+5*tclk/4} {vdd/2-0.2+vstep1} {tedge+5*tclk/4+1u} {vdd/2})
rinn insrcn vinn 10k

* OTA2 STEPS
* A 200 mV step at OTA2 through v1 would need v1 outside its swing, so each Ccpl samples a bench source.
vdrvp drvsrcp 0 pwl(0 {vdd/2} {trel} {vdd/2} {trel+1u} {vdd/2+vstep2}
+ {tedge+3*tclk/4} {vdd/2+vstep2} {tedge+3*tclk/4+1u} {vdd/2-vstep2}
+ {tedge+7*tclk/4} {vdd/2-vstep2} {tedge+7*tclk/4+1u} {vdd/2})
rdrvp drvsrcp drivep 10k
vdrvn drvsrcn 0 pwl(0 {vdd/2} {trel} {vdd/2} {trel+1u} {vdd/2-vstep2}
+ {tedge+3*tclk/4} {vdd/2-vstep2} {tedge+3*tclk/4+1u} {vdd/2+vstep2}
+ {tedge+7*tclk/4} {vdd/2+vstep2} {tedge+7*tclk/4+1u} {vdd/2})
rdrvn drvsrcn driven 10k

* FILTER CORE, CLOCK GENERATOR AND ADC SAMPLING CAPACITORS
xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb prech tie tieb vdd 0 clkgen
xdut vdd 0 vinp vinn voutp voutn vag iref pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb prech tie tieb
+ v1p v1n v1p v1n drivep driven x1p x1n voutp voutn x2p x2n cmc1 crep1 cmc2 crep2 echolp_fd_core
xcadcp voutp 0 cap_cmim w=36.5u l=36.5u
xcadcn voutn 0 cap_cmim w=36.5u l=36.5u

* CCPL LOAD ON V1
* Each Ccpl samples the bench source here, so a plate of the same 6.19 pF, switched as Ccpl is, keeps
* OTA1's load in p1 on each side.
xsdvp v1p dccbp p1d p1db vdd 0 tgate
xsdagp dccbp vag p2d p2db vdd 0 tgate
xsdtagp dcctp vag p1 p1b vdd 0 tgate
xsdtxp dcctp vag p2 p2b vdd 0 tgate
xdccplp dcctp dccbp cap_cmim w=64.2u l=64.2u
xsdvn v1n dccbn p1d p1db vdd 0 tgate
xsdagn dccbn vag p2d p2db vdd 0 tgate
xsdtagn dcctn vag p1 p1b vdd 0 tgate
xsdtxn dcctn vag p2 p2b vdd 0 tgate
xdccpln dcctn dccbn cap_cmim w=64.2u l=64.2u

.control
save v(v1p) v(v1n) v(p1) v(voutp) v(voutn) v(p2) v(rst)
tran 10n $&tstop 0 100n uic
let v1d = v(v1p) - v(v1n)
let voutd = v(voutp) - v(voutn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v1d v(p1) voutd v(p2) v(rst)
rusage time
.endc
.end
