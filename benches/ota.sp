echolp OTA gain and loop phase margin in each held configuration
.include cells/echolp.spice
.param hp1 = 1
.param hp2 = 0
.param hrst = 0
.param kept = 0
.param k_iref=0 k_vag=0 k_vin=0 k_v1=0 k_vout=0 k_x1=0 k_x2=0 k_ib1=0 k_ib2=0 k_cinb=0 k_cint=0 k_cfbb=0
+ k_cfbt=0 k_ccb=0 k_cct=0 k_bias_ng=0 k_bias_s1=0 k_bias_s2=0 k_bias_pdb=0 k_ota1_fold1=0
+ k_ota1_fold2=0 k_ota1_mir=0 k_ota1_vbn=0 k_ota1_vcp=0 k_ota1_tail=0 k_ota1_tailsrc=0 k_ota1_clamp=0
+ k_ota1_vcn=0 k_ota1_nsrc=0 k_ota2_fold1=0 k_ota2_fold2=0 k_ota2_mir=0 k_ota2_vbn=0 k_ota2_vcp=0
+ k_ota2_tail=0 k_ota2_tailsrc=0 k_ota2_clamp=0 k_ota2_vcn=0 k_ota2_nsrc=0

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

* KEPT OPERATING POINT
* ngspice sets the circuit up again for every ac analysis and would solve its operating point from
* scratch, so the ac analyses start from the op of their configuration, kept as nodesets on every node
* that no source holds, and Newton converges from there in five iterations.
.if (kept == 1)
.nodeset v(iref)={k_iref*1e-5} v(vag)={k_vag*1e-5} v(vin)={k_vin*1e-5} v(v1)={k_v1*1e-5}
+ v(vout)={k_vout*1e-5} v(x1)={k_x1*1e-5} v(x2)={k_x2*1e-5} v(xdut.ib1)={k_ib1*1e-5}
+ v(xdut.ib2)={k_ib2*1e-5} v(xdut.cinb)={k_cinb*1e-5} v(xdut.cint)={k_cint*1e-5}
+ v(xdut.cfbb)={k_cfbb*1e-5} v(xdut.cfbt)={k_cfbt*1e-5} v(xdut.ccb)={k_ccb*1e-5}
+ v(xdut.cct)={k_cct*1e-5} v(xdut.xbias.ng)={k_bias_ng*1e-5} v(xdut.xbias.s1)={k_bias_s1*1e-5}
+ v(xdut.xbias.s2)={k_bias_s2*1e-5} v(xdut.xbias.pdb)={k_bias_pdb*1e-5}
+ v(xdut.xota1.fold1)={k_ota1_fold1*1e-5} v(xdut.xota1.fold2)={k_ota1_fold2*1e-5}
+ v(xdut.xota1.mir)={k_ota1_mir*1e-5} v(xdut.xota1.vbn)={k_ota1_vbn*1e-5}
+ v(xdut.xota1.vcp)={k_ota1_vcp*1e-5} v(xdut.xota1.tail)={k_ota1_tail*1e-5}
+ v(xdut.xota1.tailsrc)={k_ota1_tailsrc*1e-5} v(xdut.xota1.clamp)={k_ota1_clamp*1e-5}
+ v(xdut.xota1.vcn)={k_ota1_vcn*1e-5} v(xdut.xota1.nsrc)={k_ota1_nsrc*1e-5}
+ v(xdut.xota2.fold1)={k_ota2_fold1*1e-5} v(xdut.xota2.fold2)={k_ota2_fold2*1e-5}
+ v(xdut.xota2.mir)={k_ota2_mir*1e-5} v(xdut.xota2.vbn)={k_ota2_vbn*1e-5}
+ v(xdut.xota2.vcp)={k_ota2_vcp*1e-5} v(xdut.xota2.tail)={k_ota2_tail*1e-5}
+ v(xdut.xota2.tailsrc)={k_ota2_tailsrc*1e-5} v(xdut.xota2.clamp)={k_ota2_clamp*1e-5}
+ v(xdut.xota2.vcn)={k_ota2_vcn*1e-5} v(xdut.xota2.nsrc)={k_ota2_nsrc*1e-5}
.endif

* FILTER CORE AND ADC SAMPLING CAPACITOR
xdut vdd 0 vin vout vag iref pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb o1 v1 v1 x1 o2 x2 echolp_core
xcadc vout 0 cap_cmim w=36.5u l=36.5u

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
  * Newton first, then gmin stepping: without the direct attempt mismatch sample 12 at ss_cold failed
  * every method (Design failures, "Operating point of echolp's ota bench without the direct attempt").
  op

  * KEEP THE OPERATING POINT
  * $& gives 6 digits, so each node goes as whole 10 uV steps plus a fraction, to 1e-11 V.
  foreach node iref vag vin v1 vout x1 x2
    let held = v($node)*1e5
    let whole = floor(held)
    let fraction = held - whole
    alterparam k_$node = $&whole+$&fraction
  end
  foreach node ib1 ib2 cinb cint cfbb cfbt ccb cct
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
    foreach node fold1 fold2 mir vbn vcp tail tailsrc clamp vcn nsrc
      let held = v(xdut.xota{$stage}.$node)*1e5
      let whole = floor(held)
      let fraction = held - whole
      alterparam k_ota{$stage}_$node = $&whole+$&fraction
    end
  end
  alterparam kept = 1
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
