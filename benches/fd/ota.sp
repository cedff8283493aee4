echolp_fd OTA gain and differential and common-mode loop margins in each held configuration
.include cells/echolp_fd.spice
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
rinp insrc vinp 10k
rinn insrc vinn 10k
vpd pd 0 0

* HELD PHASES, START-UP RELEASED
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
vprech prech 0 0
vtie tie 0 0
vtieb tieb 0 {vdd}

* LOOP PROBES AT THE OTA OUTPUTS
* Both sides are broken together. The n-side sources take the phase of the mode: 0 deg for the
* common-mode loop and 180 deg for the differential one.
vpr1p v1p o1p dc 0 ac 0
ipr1p 0 o1p dc 0 ac 0
vpr1n v1n o1n dc 0 ac 0
ipr1n 0 o1n dc 0 ac 0
vpr2p voutp o2p dc 0 ac 0
ipr2p 0 o2p dc 0 ac 0
vpr2n voutn o2n dc 0 ac 0
ipr2n 0 o2n dc 0 ac 0

* DIFFERENTIAL DC SERVOS, OPEN ABOVE 0.01 HZ
* The 1 Gohm in series carries only gate leakage, and without it the operating point of a reset
* configuration failed in gmin and source stepping in a mismatch sample at ss_cold.
rsv1p v1p sv1p 1e9
lsv1p sv1p x1p 1e12
rsv1n v1n sv1n 1e9
lsv1n sv1n x1n 1e12
rsv2p voutp sv2p 1e9
lsv2p sv2p x2p 1e12
rsv2n voutn sv2n 1e9
lsv2n sv2n x2n 1e12

* COMMON-MODE DC SERVOS, OPEN ABOVE 0.01 HZ
* The control node has no DC path with the phases held, so each is driven to its replica plus 5
* times the output common-mode error, within 0.5 V of the replica so that the operating point cannot
* settle with both outputs at a rail. A gain of 20 left one mismatch sample without an operating point.
* The 1 Gohm in series carries the leakage of the sink gates and switches and lets the operating point
* converge without stepping, and the inductor opens the servo above 0.01 Hz.
bcm1 cmu1 0 v = v(crep1) + 0.5*tanh(5*((v(v1p) + v(v1n))/2 - v(vag))/0.5)
rcm1 cmu1 cmr1 1e9
lcm1 cmr1 cmc1 1e12
bcm2 cmu2 0 v = v(crep2) + 0.5*tanh(5*((v(voutp) + v(voutn))/2 - v(vag))/0.5)
rcm2 cmu2 cmr2 1e9
lcm2 cmr2 cmc2 1e12

* OPERATING POINT ITERATIONS
* With the extracted ota_fd, the p1 operating point of mismatch sample 18 at ss_cold failed gmin and
* source stepping within the default 100 iterations and fell back on a transient one; with 1000 it
* converges by gmin stepping. Every ac analysis solves the operating point again, and Newton alone fails
* it in every configuration, so noopiter goes straight to gmin stepping: the 1000 iterations of a direct
* attempt before each of the 36 solves took about half of the run's time.
.option itl1=1000 noopiter

* STARTING GUESS
* The control nodes start between their replicas at the fast and the slow corner.
.nodeset v(cmc1)=0.3 v(cmc2)=0.3
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(voutp)={vdd/2} v(voutn)={vdd/2}
+ v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}

* FILTER CORE AND ADC SAMPLING CAPACITORS
xdut vdd 0 vinp vinn voutp voutn vag iref pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb prech tie tieb
+ o1p o1n v1p v1n v1p v1n x1p x1n o2p o2n x2p x2n cmc1 crep1 cmc2 crep2 echolp_fd_core
xcadcp voutp 0 cap_cmim w=36.5u l=36.5u
xcadcn voutn 0 cap_cmim w=36.5u l=36.5u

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

  * OPERATING POINT
  op
  let sink1_na = @n.xdut.xota1.xmns1.nsg13_lv_nmos[ids]*1e9
  let sink2_na = @n.xdut.xota2.xmns1.nsg13_lv_nmos[ids]*1e9
  wrdata ota_{$config}_op.dat v(v1p) v(v1n) v(voutp) v(voutn) v(vag) sink1_na sink2_na v(cmc1) v(crep1) v(cmc2) v(crep2)

  foreach stage 1 2
    foreach mode dm cm
      strcmp differs "$mode" "dm"
      if $differs = 0
        alter @vpr{$stage}n[acphase] = 180
        alter @ipr{$stage}n[acphase] = 180
      else
        alter @vpr{$stage}n[acphase] = 0
        alter @ipr{$stage}n[acphase] = 0
      end
      alter @vpr{$stage}p[acmag] = 1
      alter @vpr{$stage}n[acmag] = 1
      ac dec 20 1 100meg
      wrdata ota_{$config}_{$stage}_{$mode}_v.dat v(o{$stage}p) v(o{$stage}n) v(x{$stage}p) v(x{$stage}n) i(vpr{$stage}p) i(vpr{$stage}n)
      alter @vpr{$stage}p[acmag] = 0
      alter @vpr{$stage}n[acmag] = 0
      alter @ipr{$stage}p[acmag] = 1
      alter @ipr{$stage}n[acmag] = 1
      ac dec 20 1 100meg
      wrdata ota_{$config}_{$stage}_{$mode}_i.dat v(o{$stage}p) v(o{$stage}n) v(x{$stage}p) v(x{$stage}n) i(vpr{$stage}p) i(vpr{$stage}n)
      alter @ipr{$stage}p[acmag] = 0
      alter @ipr{$stage}n[acmag] = 0
    end
  end
end
rusage time
.endc
.end
