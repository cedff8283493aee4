echolp OTA gain and loop phase margin in each held configuration
.include cells/echolp.spice
.param hp1 = 1
.param hp2 = 0
.param hrst = 0

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iiref vdd iref 100n
vagsrc agsrc 0 {vdd/2}
ragsrc agsrc vag 1k
xcag vag 0 cap_cmim w=100u l=100u
vinsrc insrc 0 {vdd/2}
rin insrc vin 10k
vpd pd 0 0

* HELD PHASES
vp1 p1 0 {hp1*vdd}
vp1b p1b 0 {(1-hp1)*vdd}
vp1d p1d 0 {hp1*vdd}
vp1db p1db 0 {(1-hp1)*vdd}
vp2 p2 0 {hp2*vdd}
vp2b p2b 0 {(1-hp2)*vdd}
vp2d p2d 0 {hp2*vdd}
vp2db p2db 0 {(1-hp2)*vdd}
vrst rst 0 {hrst*vdd}
vrstb rstb 0 {(1-hrst)*vdd}

* LOOP PROBES AT THE OTA OUTPUTS
vpr1 v1 o1 dc 0 ac 0
ipr1 0 o1 dc 0 ac 0
vpr2 vout o2 dc 0 ac 0
ipr2 0 o2 dc 0 ac 0

* DC SERVOS, OPEN ABOVE 0.01 HZ
lsv1 v1 x1 1e12
lsv2 vout x2 1e12

* FILTER CORE AND ADC SAMPLING CAPACITOR
xdut vdd 0 vin vout vag iref pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb o1 v1 v1 x1 o2 x2 echolp_core
xcadc vout 0 cap_cmim w=36.5u l=36.5u

.control
set wr_vecnames
set wr_singlescale
foreach config p1 p2 rstp1 rstp2
  strcmp differs "$config" "p1"
  if $differs = 0
    alterparam hp1 = 1
    alterparam hp2 = 0
    alterparam hrst = 0
  end
  strcmp differs "$config" "p2"
  if $differs = 0
    alterparam hp1 = 0
    alterparam hp2 = 1
    alterparam hrst = 0
  end
  strcmp differs "$config" "rstp1"
  if $differs = 0
    alterparam hp1 = 1
    alterparam hp2 = 0
    alterparam hrst = 1
  end
  strcmp differs "$config" "rstp2"
  if $differs = 0
    alterparam hp1 = 0
    alterparam hp2 = 1
    alterparam hrst = 1
  end
  reset
  foreach stage 1 2
    alter vpr$stage ac = 1
    ac dec 20 1 100meg
    wrdata ota_{$config}_{$stage}_v.dat v(o$stage) v(vag) v(x$stage) i(vpr$stage)
    alter vpr$stage ac = 0
    alter ipr$stage ac = 1
    ac dec 20 1 100meg
    wrdata ota_{$config}_{$stage}_i.dat v(o$stage) v(vag) v(x$stage) i(vpr$stage)
    alter ipr$stage ac = 0
  end
end
rusage time
.endc
.end
