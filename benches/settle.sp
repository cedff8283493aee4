echolp settling of each integrator to 0.1 percent of a 200 mV step
.include cells/echolp.spice
.param tclk = {1/16384}
.param nrel = 5
.param trel = 20u
.param tedge1 = {tclk/4 + nrel*tclk}
.param trel2 = {tedge1 + 2.3*tclk}
.param tedge2 = {tclk/4 + (2*nrel+2)*tclk}
.csparam tstop = {tclk/4 + (2*nrel+4)*tclk}
.param vstep1 = {0.2*139/83}
.param vstep2 = {0.2*169/83}
.include benches/frame.sp

* POWER-DOWN, RELEASED TWICE
* nrel is the rising clk edge after the release at which clkgen opens the integrator reset.
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0 {trel2-0.2*tclk} 0 {trel2-0.2*tclk+20n} {vdd} {trel2} {vdd} {trel2+20n} 0)
rpd pdsrc pd 1k

* OTA1: CIN SAMPLES THE STEP IN THE LAST P2 OF THE RESET
vina inasrc 0 pwl(0 {vdd/2} {trel} {vdd/2} {trel+1u} {vdd/2+vstep1} {tedge1+tclk/4} {vdd/2+vstep1} {tedge1+tclk/4+1u} {vdd/2}
+ {trel2} {vdd/2} {trel2+1u} {vdd/2-vstep1} {tedge2+tclk/4} {vdd/2-vstep1} {tedge2+tclk/4+1u} {vdd/2})
rina inasrc vina 10k
xa vdd 0 vina vouta vag iref clk pd echolp
xcadca vouta 0 cap_cmim w=36.5u l=36.5u

* OTA2: CCPL SAMPLES THE STEP FROM A BENCH SOURCE IN THE FIRST P1 AFTER THE RESET
vdrv drvsrc 0 pwl(0 {vdd/2} {trel} {vdd/2} {trel+1u} {vdd/2+vstep2} {tedge1+3*tclk/4} {vdd/2+vstep2} {tedge1+3*tclk/4+1u} {vdd/2}
+ {trel2} {vdd/2} {trel2+1u} {vdd/2-vstep2} {tedge2+3*tclk/4} {vdd/2-vstep2} {tedge2+3*tclk/4+1u} {vdd/2})
rdrv drvsrc drive 10k
vinb inbsrc 0 {vdd/2}
rinb inbsrc vinb 10k
iirefb vdd irefb 100n
xclkb clk pd bp1 bp1b bp1d bp1db bp2 bp2b bp2d bp2db brst brstb vdd 0 clkgen
xb vdd 0 vinb voutb vag irefb pd bp1 bp1b bp1d bp1db bp2 bp2b bp2d bp2db brst brstb bo1 bv1 drive bx1 voutb bx2 echolp_core
xcadcb voutb 0 cap_cmim w=36.5u l=36.5u

.control
save v(clk) v(xa.v1) v(xa.p1) v(voutb) v(bp2) v(xa.rst) v(brst)
tran 10n $&tstop 0 100n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(xa.v1) v(xa.p1) v(voutb) v(bp2) v(xa.rst) v(brst)
.endc
.end
