echolp_fd release from power-down with the control nodes started at a rail
.include cells/echolp_fd.spice
.param tclk = {1/16384}
.param trel = 20u
.param cmstart = 0
.include benches/frame.sp

* CONTROL NODES AT THE START
* cmstart = 0 starts both control nodes at vss and cmstart = 1 at vdd, as a sense capacitor left with
* either rail's charge would.
.ic v(xdut.cmc1) = {cmstart*vdd} v(xdut.cmc2) = {cmstart*vdd}

* POWER-DOWN RELEASE
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20n} 0)
rpd pdsrc pd 1k

* FILTER AND ADC SAMPLING CAPACITORS
xdut vdd 0 vinp vinn voutp voutn vag iref clk pd echolp_fd
xcadcp voutp 0 cap_cmim w=36.5u l=36.5u
xcadcn voutn 0 cap_cmim w=36.5u l=36.5u

* PREVIOUS STAGE AT VAG
vinp insrcp 0 {vdd/2}
rinp insrcp vinp 10k
vinn insrcn 0 {vdd/2}
rinn insrcn vinn 10k

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(vag) v(xdut.rst) v(xdut.cmc1) v(xdut.cmc2)
tran 0.2u 0.9m 0 1u uic
set wr_singlescale
set wr_vecnames
wrdata release.dat v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(vag) v(xdut.rst)
rusage time
.endc
.end
