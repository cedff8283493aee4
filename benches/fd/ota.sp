echolp_fd OTA gain and differential and common-mode loop margins in each held configuration
.include cells/echolp_fd.spice
.param hp1 = 1
.param hp2 = 0
.param hrst = 0
.param kept = 0
.param k_iref=0 k_vag=0 k_vinp=0 k_vinn=0 k_v1p=0 k_v1n=0 k_voutp=0 k_voutn=0 k_x1p=0 k_x1n=0 k_x2p=0
+ k_x2n=0 k_crep1=0 k_cmc1=0 k_crep2=0 k_cmc2=0 k_ib1=0 k_ib2=0 k_cinbp=0 k_cinbn=0 k_cintp=0 k_cintn=0
+ k_cfbbp=0 k_cfbbn=0 k_cfbtp=0 k_cfbtn=0 k_ccbp=0 k_ccbn=0 k_cctp=0 k_cctn=0 k_bias_ng=0 k_bias_s1=0
+ k_bias_s2=0 k_bias_pdb=0 k_ota1_fold1=0 k_ota1_fold2=0 k_ota1_rtail=0 k_ota1_vbn=0 k_ota1_vcp=0
+ k_ota1_tail=0 k_ota1_tailsrc=0 k_ota1_clamp=0 k_ota1_rfold=0 k_ota1_vcn=0 k_ota1_rsrc=0 k_ota1_nsrc1=0
+ k_ota1_nsrc2=0 k_ota2_fold1=0 k_ota2_fold2=0 k_ota2_rtail=0 k_ota2_vbn=0 k_ota2_vcp=0 k_ota2_tail=0
+ k_ota2_tailsrc=0 k_ota2_clamp=0 k_ota2_rfold=0 k_ota2_vcn=0 k_ota2_rsrc=0 k_ota2_nsrc1=0
+ k_ota2_nsrc2=0 k_cmfb1_rtp=0 k_cmfb1_rbp=0 k_cmfb1_rtn=0 k_cmfb1_rbn=0 k_cmfb2_rtp=0 k_cmfb2_rbp=0
+ k_cmfb2_rtn=0 k_cmfb2_rbn=0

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
* converges by gmin stepping. Newton alone fails it from the starting guess in every configuration, so
* the op goes straight to gmin stepping.
.option itl1=1000 noopiter

* STARTING GUESS AND KEPT OPERATING POINT
* The op starts the control nodes between their replicas at the fast and the slow corner. ngspice sets
* the circuit up again for every ac analysis and would solve its operating point from scratch, by the
* op's gmin stepping, so the ac analyses start from the op of their configuration, kept as nodesets on
* every node that no source holds, and Newton converges from there in five iterations.
.if (kept == 0)
.nodeset v(cmc1)=0.3 v(cmc2)=0.3
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(voutp)={vdd/2} v(voutn)={vdd/2}
+ v(x1p)={vdd/2} v(x1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}
.else
.nodeset v(iref)={k_iref*1e-5} v(vag)={k_vag*1e-5} v(vinp)={k_vinp*1e-5} v(vinn)={k_vinn*1e-5}
+ v(v1p)={k_v1p*1e-5} v(v1n)={k_v1n*1e-5} v(voutp)={k_voutp*1e-5} v(voutn)={k_voutn*1e-5}
+ v(x1p)={k_x1p*1e-5} v(x1n)={k_x1n*1e-5} v(x2p)={k_x2p*1e-5} v(x2n)={k_x2n*1e-5}
+ v(crep1)={k_crep1*1e-5} v(cmc1)={k_cmc1*1e-5} v(crep2)={k_crep2*1e-5} v(cmc2)={k_cmc2*1e-5}
.nodeset v(xdut.ib1)={k_ib1*1e-5} v(xdut.ib2)={k_ib2*1e-5} v(xdut.cinbp)={k_cinbp*1e-5}
+ v(xdut.cinbn)={k_cinbn*1e-5} v(xdut.cintp)={k_cintp*1e-5} v(xdut.cintn)={k_cintn*1e-5}
+ v(xdut.cfbbp)={k_cfbbp*1e-5} v(xdut.cfbbn)={k_cfbbn*1e-5} v(xdut.cfbtp)={k_cfbtp*1e-5}
+ v(xdut.cfbtn)={k_cfbtn*1e-5} v(xdut.ccbp)={k_ccbp*1e-5} v(xdut.ccbn)={k_ccbn*1e-5}
+ v(xdut.cctp)={k_cctp*1e-5} v(xdut.cctn)={k_cctn*1e-5}
.nodeset v(xdut.xbias.ng)={k_bias_ng*1e-5} v(xdut.xbias.s1)={k_bias_s1*1e-5}
+ v(xdut.xbias.s2)={k_bias_s2*1e-5} v(xdut.xbias.pdb)={k_bias_pdb*1e-5}
.nodeset v(xdut.xota1.fold1)={k_ota1_fold1*1e-5} v(xdut.xota1.fold2)={k_ota1_fold2*1e-5}
+ v(xdut.xota1.rtail)={k_ota1_rtail*1e-5} v(xdut.xota1.vbn)={k_ota1_vbn*1e-5}
+ v(xdut.xota1.vcp)={k_ota1_vcp*1e-5} v(xdut.xota1.tail)={k_ota1_tail*1e-5}
+ v(xdut.xota1.tailsrc)={k_ota1_tailsrc*1e-5} v(xdut.xota1.clamp)={k_ota1_clamp*1e-5}
+ v(xdut.xota1.rfold)={k_ota1_rfold*1e-5} v(xdut.xota1.vcn)={k_ota1_vcn*1e-5}
+ v(xdut.xota1.rsrc)={k_ota1_rsrc*1e-5} v(xdut.xota1.nsrc1)={k_ota1_nsrc1*1e-5}
+ v(xdut.xota1.nsrc2)={k_ota1_nsrc2*1e-5} v(xdut.xota2.fold1)={k_ota2_fold1*1e-5}
+ v(xdut.xota2.fold2)={k_ota2_fold2*1e-5} v(xdut.xota2.rtail)={k_ota2_rtail*1e-5}
+ v(xdut.xota2.vbn)={k_ota2_vbn*1e-5} v(xdut.xota2.vcp)={k_ota2_vcp*1e-5}
+ v(xdut.xota2.tail)={k_ota2_tail*1e-5} v(xdut.xota2.tailsrc)={k_ota2_tailsrc*1e-5}
+ v(xdut.xota2.clamp)={k_ota2_clamp*1e-5} v(xdut.xota2.rfold)={k_ota2_rfold*1e-5}
+ v(xdut.xota2.vcn)={k_ota2_vcn*1e-5} v(xdut.xota2.rsrc)={k_ota2_rsrc*1e-5}
+ v(xdut.xota2.nsrc1)={k_ota2_nsrc1*1e-5} v(xdut.xota2.nsrc2)={k_ota2_nsrc2*1e-5}
.nodeset v(xdut.xcmfb1.rtp)={k_cmfb1_rtp*1e-5} v(xdut.xcmfb1.rbp)={k_cmfb1_rbp*1e-5}
+ v(xdut.xcmfb1.rtn)={k_cmfb1_rtn*1e-5} v(xdut.xcmfb1.rbn)={k_cmfb1_rbn*1e-5}
+ v(xdut.xcmfb2.rtp)={k_cmfb2_rtp*1e-5} v(xdut.xcmfb2.rbp)={k_cmfb2_rbp*1e-5}
+ v(xdut.xcmfb2.rtn)={k_cmfb2_rtn*1e-5} v(xdut.xcmfb2.rbn)={k_cmfb2_rbn*1e-5}
.endif

* FILTER CORE AND ADC SAMPLING CAPACITORS
xdut vdd 0 vinp vinn voutp voutn vag iref pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb prech tie tieb
+ o1p o1n v1p v1n v1p v1n x1p x1n o2p o2n x2p x2n cmc1 crep1 cmc2 crep2 echolp_fd_core
xcadcp voutp 0 cap_cmim w=36.5u l=36.5u
xcadcn voutn 0 cap_cmim w=36.5u l=36.5u

.control
set wr_vecnames
set wr_singlescale
foreach config p1 p2 rstp1 rstp2
  alterparam kept = 0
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

  * KEEP THE OPERATING POINT
  * $& gives 6 digits, and nodesets to 6 digits moved a phase margin by 2e-3 deg, so each node goes as
  * whole 10 uV steps plus a fraction, to 1e-11 V.
  foreach node iref vag vinp vinn v1p v1n voutp voutn x1p x1n x2p x2n crep1 cmc1 crep2 cmc2
    let held = v($node)*1e5
    let whole = floor(held)
    let fraction = held - whole
    alterparam k_$node = $&whole+$&fraction
  end
  foreach node ib1 ib2 cinbp cinbn cintp cintn cfbbp cfbbn cfbtp cfbtn ccbp ccbn cctp cctn
    let held = v(xdut.$node)*1e5
    let whole = floor(held)
    let fraction = held - whole
    alterparam k_$node = $&whole+$&fraction
  end
  foreach node ng s1 s2 pdb
    let held = v(xdut.xbias.$node)*1e5
    let whole = floor(held)
    let fraction = held - whole
    alterparam k_bias_$node = $&whole+$&fraction
  end
  foreach stage 1 2
    foreach node fold1 fold2 rtail vbn vcp tail tailsrc clamp rfold vcn rsrc nsrc1 nsrc2
      let held = v(xdut.xota{$stage}.$node)*1e5
      let whole = floor(held)
      let fraction = held - whole
      alterparam k_ota{$stage}_$node = $&whole+$&fraction
    end
    foreach node rtp rbp rtn rbn
      let held = v(xdut.xcmfb{$stage}.$node)*1e5
      let whole = floor(held)
      let fraction = held - whole
      alterparam k_cmfb{$stage}_$node = $&whole+$&fraction
    end
  end
  alterparam kept = 1
  reset

  * The 1 Gohm servos leave OTA1's differential output ill-conditioned, and with reltol=1e-4 Newton
  * walked each output 0.5 mV away from the kept point and moved a phase margin by 2e-3 deg.
  option noopiter=0 reltol=1e-3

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
