Fully differential OTA block bench

* REFERENCES
vag vag 0 {vdd/2}

* OPEN LOOP INTO 12 PF A SIDE
* The differential servo drives inn through a 1e5 s filter that holds outp - outn at the shift of vsh_ol.
* The common-mode servo drives cmc through 10 Gohm from crep plus 100 times the filtered output common
* mode error, so the sense capacitors alone carry cmc above about 20 Hz. The sink gates leak a few pA, so a
* larger resistor leaves the output common mode too far from vag.
vdd_ol vdd_ol 0 {vdd}
ib_ol ib_ol 0 200n
rpd_ol ib_ol vdd_ol 1e15
vin_ol inp_ol vag dc 0 ac 0.5
ein_ol mid_ol vag lpd_ol 0 1
eneg_ol inn_ol mid_ol inp_ol vag -1
xota inp_ol inn_ol outp_ol outn_ol cmc_ol crep_ol ib_ol vdd_ol 0 ota_fd
xclp_ol outp_ol 0 cap_cmim w=89u l=89u
xcln_ol outn_ol 0 cap_cmim w=89u l=89u
xcsp_ol outp_ol cmc_ol cap_cmim w=14u l=14u
xcsn_ol outn_ol cmc_ol cap_cmim w=14u l=14u
vsh_ol shift_ol 0 dc 0
bsd_ol sd_ol 0 v = v(outp_ol) - v(outn_ol) - v(shift_ol)
rsd_ol sd_ol lpd_ol 1g
csd_ol lpd_ol 0 100u
bsc_ol sc_ol 0 v = 100*((v(outp_ol) + v(outn_ol))/2 - v(vag))
rsc_ol sc_ol lpc_ol 1g
csc_ol lpc_ol 0 100u
bcm_ol drive_ol 0 v = v(crep_ol) + v(lpc_ol)
rcm_ol drive_ol cmc_ol 1e10

* SHORT-CIRCUIT TRANSCONDUCTANCE AND SLEW CURRENT
* Both outputs are held at vag and cmc sits on crep. gm_us is the differential output current
* i(outp) - i(outn) per volt of differential input at 1 Hz, and the slew currents are the same difference
* with the pair steered fully, so each side of a balanced load takes half of it.
vdd_gm vdd_gm 0 {vdd}
ib_gm ib_gm 0 200n
vin_gm inp_gm vag dc 0 ac 0.5
eneg_gm inn_gm vag inp_gm vag -1
xota_gm inp_gm inn_gm outp_gm outn_gm cmc_gm crep_gm ib_gm vdd_gm 0 ota_fd
vscp_gm outp_gm vag dc 0
vscn_gm outn_gm vag dc 0
ecm_gm cmc_gm 0 crep_gm 0 1

* UNITY-GAIN FOLLOWER INTO 1.5 PF A SIDE
* Each output feeds back to the opposite input. The probes break both outputs ahead of the load and the
* sense capacitors.
vdd_fl vdd_fl 0 {vdd}
ib_fl ib_fl 0 200n
xota_fl fbn_fl fbp_fl outp_fl outn_fl cmc_fl crep_fl ib_fl vdd_fl 0 ota_fd
vprp_fl fbp_fl outp_fl dc 0 ac 0
vprn_fl fbn_fl outn_fl dc 0 ac 0
iprp_fl 0 outp_fl dc 0 ac 0
iprn_fl 0 outn_fl dc 0 ac 0
xclp_fl fbp_fl 0 cap_cmim w=31.6u l=31.6u
xcln_fl fbn_fl 0 cap_cmim w=31.6u l=31.6u
xcsp_fl fbp_fl cmc_fl cap_cmim w=14u l=14u
xcsn_fl fbn_fl cmc_fl cap_cmim w=14u l=14u
bsc_fl sc_fl 0 v = 100*((v(fbp_fl) + v(fbn_fl))/2 - v(vag))
rsc_fl sc_fl lpc_fl 1g
csc_fl lpc_fl 0 100u
bcm_fl drive_fl 0 v = v(crep_fl) + v(lpc_fl)
rcm_fl drive_fl cmc_fl 1e10

* INTEGRATOR IN THE TRANSFER PHASE
* Each side is the single-ended network: C1 of 141 units, 174 units on the summing node and Ccpl of
* 83 units on the output. xa_in is the non-inverting input, so its C1 goes to outn. The servos act as
* 1 Gohm across each C1 at DC and hold their current through the 1 s filter during the steps.
vdd_in vdd_in 0 {vdd}
ib_in ib_in 0 200n
xota_in xa_in xb_in outp_in outn_in cmc_in crep_in ib_in vdd_in 0 ota_fd
vprp_in fbp_in outp_in dc 0 ac 0
vprn_in fbn_in outn_in dc 0 ac 0
iprp_in 0 outp_in dc 0 ac 0
iprn_in 0 outn_in dc 0 ac 0
xc1a_in xa_in fbn_in cap_cmim w=83.12u l=83.12u
xc1b_in xb_in fbp_in cap_cmim w=83.12u l=83.12u
xcsa_in xa_in sta_in cap_cmim w=92.34u l=92.34u
xcsb_in xb_in stb_in cap_cmim w=92.34u l=92.34u
xclp_in fbp_in 0 cap_cmim w=63.77u l=63.77u
xcln_in fbn_in 0 cap_cmim w=63.77u l=63.77u
xcsp_in fbp_in cmc_in cap_cmim w=14u l=14u
xcsn_in fbn_in cmc_in cap_cmim w=14u l=14u
esva_in sva_in 0 fbn_in xa_in 1
rsva_in sva_in lpa_in 1meg
csva_in lpa_in 0 1u
gsva_in fbn_in xa_in lpa_in 0 1n
esvb_in svb_in 0 fbp_in xb_in 1
rsvb_in svb_in lpb_in 1meg
csvb_in lpb_in 0 1u
gsvb_in fbp_in xb_in lpb_in 0 1n
rxa_in xa_in vag 1e13
rxb_in xb_in vag 1e13
bsc_in sc_in 0 v = 100*((v(fbp_in) + v(fbn_in))/2 - v(vag))
rsc_in sc_in lpc_in 1g
csc_in lpc_in 0 100u
bcm_in drive_in 0 v = v(crep_in) + v(lpc_in)
rcm_in drive_in cmc_in 1e10
vsta_in sta_in vag dc 0 pulse(0 0.162 1u 10n 10n 30.99u 100u)
vstb_in stb_in vag dc 0 pulse(0 -0.162 1u 10n 10n 30.99u 100u)

.control
* BIAS POINT
* A run whose output common mode or sink current is off would measure a starved or saturated OTA, so it
* stops here with an error.
op
let cm_out_mv = ((v(outp_ol) + v(outn_ol))/2 - v(vag))*1e3
let sink_na = @n.xota.xmns2.nsg13_lv_nmos[ids]*1e9
echo "cm_out_mv = $&cm_out_mv"
echo "sink_na = $&sink_na"
if abs(cm_out_mv) > 5
  echo "Error: output common mode $&cm_out_mv mV from vag at the bias point"
  quit
end
if sink_na < 175
  echo "Error: output sink at $&sink_na nA, under half its design value of 350 nA"
  quit
end
if sink_na > 525
  echo "Error: output sink at $&sink_na nA, over 1.5 times its design value of 350 nA"
  quit
end
let crep_v = v(crep_ol)
let cmc_v = v(cmc_ol)
let cmc_crep_mv = (v(cmc_ol) - v(crep_ol))*1e3
let cmc_leak_pa = (v(drive_ol) - v(cmc_ol))*100
let idd_ua = (-i(vdd_ol) - 200n)*1e6
echo "crep_v = $&crep_v"
echo "cmc_v = $&cmc_v"
echo "cmc_crep_mv = $&cmc_crep_mv"
echo "cmc_leak_pa = $&cmc_leak_pa"
echo "idd_ua = $&idd_ua"

* POWER-DOWN
* The bias cell releases the sink and pulls ibias to vdd.
alter ib_ol dc = 0
alter rpd_ol = 1
op
let idd_off_na = -i(vdd_ol)*1e9
echo "idd_off_na = $&idd_off_na"
alter ib_ol dc = 200n
alter rpd_ol = 1e15

* SLEW CURRENT
* The smaller of the two directions counts.
alter vin_gm dc = 0.15
op
let islew_up = i(vscp_gm) - i(vscn_gm)
set upplot = $curplot
alter vin_gm dc = -0.15
op
let islew_down = i(vscn_gm) - i(vscp_gm)
alter vin_gm dc = 0
let islew_up = {$upplot}.islew_up
let islew_ua = (islew_up + islew_down - abs(islew_up - islew_down))/2*1e6
let islew_up_ua = islew_up*1e6
let islew_down_ua = islew_down*1e6
echo "islew_ua = $&islew_ua"
echo "islew_up_ua = $&islew_up_ua"
echo "islew_down_ua = $&islew_down_ua"

* DIFFERENTIAL VOLTAGE INJECTION
* Antiphase injection at the two outputs excites the differential loop alone.
alter @vprp_fl[acmag] = 1
alter @vprn_fl[acmag] = 1
alter @vprn_fl[acphase] = 180
alter @vprp_in[acmag] = 1
alter @vprn_in[acmag] = 1
alter @vprn_in[acphase] = 180
ac dec 20 1 1g
set vdiff = $curplot
let gol_db = db((v(outp_ol) - v(outn_ol))/(v(inp_ol) - v(inn_ol)))
let gain_dc = -1000
meas ac gain_dc find gol_db at=1
let unity_cross = -1
meas ac unity_cross when gol_db=0
let gm_mag = mag((i(vscp_gm) - i(vscn_gm))/(v(inp_gm) - v(inn_gm)))
let gm_dc = -1
meas ac gm_dc find gm_mag at=1
if gain_dc > -1000
  let gain_db = gain_dc
  echo "gain_db = $&gain_db"
end
if unity_cross > 0
  let gbw_hz = unity_cross
  echo "gbw_hz = $&gbw_hz"
end
if gm_dc > 0
  let gm_us = gm_dc*1e6
  echo "gm_us = $&gm_us"
end
let tv_fl = -(v(outp_fl) - v(outn_fl))/(v(fbp_fl) - v(fbn_fl))
let tv_in = -(v(outp_in) - v(outn_in))/(v(fbp_in) - v(fbn_in))

* DIFFERENTIAL CURRENT INJECTION
alter @vprp_fl[acmag] = 0
alter @vprn_fl[acmag] = 0
alter @vprp_in[acmag] = 0
alter @vprn_in[acmag] = 0
alter @vin_ol[acmag] = 0
alter @vin_gm[acmag] = 0
alter @iprp_fl[acmag] = 1
alter @iprn_fl[acmag] = 1
alter @iprn_fl[acphase] = 180
alter @iprp_in[acmag] = 1
alter @iprn_in[acmag] = 1
alter @iprn_in[acphase] = 180
ac dec 20 1 1g
let il_fl = (i(vprn_fl) - i(vprp_fl))/2
let il_in = (i(vprn_in) - i(vprp_in))/2
let ti_fl = (1 - il_fl)/il_fl
let ti_in = (1 - il_in)/il_in
let t_fl = ({$vdiff}.tv_fl*ti_fl - 1)/({$vdiff}.tv_fl + ti_fl + 2)
let t_in = ({$vdiff}.tv_in*ti_in - 1)/({$vdiff}.tv_in + ti_in + 2)
let tdb_fl = db(t_fl)
let tdb_in = db(t_in)
let tph_fl = 180/pi*cph(t_fl)
let tph_in = 180/pi*cph(t_in)
let follower_cross = -1
let integrator_cross = -1
let follower_phase = -1000
let integrator_phase = -1000
meas ac follower_cross when tdb_fl=0
meas ac integrator_cross when tdb_in=0
meas ac follower_phase find tph_fl when tdb_fl=0
meas ac integrator_phase find tph_in when tdb_in=0
if follower_phase > -1000
  let pm_follower_deg = 180 + follower_phase
  echo "pm_follower_deg = $&pm_follower_deg"
end
if integrator_phase > -1000
  let pm_integrator_deg = 180 + integrator_phase
  echo "pm_integrator_deg = $&pm_integrator_deg"
end
if follower_cross > 0
  let fc_follower_hz = follower_cross
  echo "fc_follower_hz = $&fc_follower_hz"
end
if integrator_cross > 0
  let fc_integrator_hz = integrator_cross
  echo "fc_integrator_hz = $&fc_integrator_hz"
end

* COMMON-MODE VOLTAGE INJECTION
alter @iprp_fl[acmag] = 0
alter @iprn_fl[acmag] = 0
alter @iprn_fl[acphase] = 0
alter @iprp_in[acmag] = 0
alter @iprn_in[acmag] = 0
alter @iprn_in[acphase] = 0
alter @vprp_fl[acmag] = 1
alter @vprn_fl[acmag] = 1
alter @vprn_fl[acphase] = 0
alter @vprp_in[acmag] = 1
alter @vprn_in[acmag] = 1
alter @vprn_in[acphase] = 0
ac dec 20 1 1g
set vcom = $curplot
let tv_fl = -(v(outp_fl) + v(outn_fl))/(v(fbp_fl) + v(fbn_fl))
let tv_in = -(v(outp_in) + v(outn_in))/(v(fbp_in) + v(fbn_in))

* COMMON-MODE CURRENT INJECTION
alter @vprp_fl[acmag] = 0
alter @vprn_fl[acmag] = 0
alter @vprp_in[acmag] = 0
alter @vprn_in[acmag] = 0
alter @iprp_fl[acmag] = 1
alter @iprn_fl[acmag] = 1
alter @iprp_in[acmag] = 1
alter @iprn_in[acmag] = 1
ac dec 20 1 1g
let il_fl = -(i(vprp_fl) + i(vprn_fl))/2
let il_in = -(i(vprp_in) + i(vprn_in))/2
let ti_fl = (1 - il_fl)/il_fl
let ti_in = (1 - il_in)/il_in
let t_fl = ({$vcom}.tv_fl*ti_fl - 1)/({$vcom}.tv_fl + ti_fl + 2)
let t_in = ({$vcom}.tv_in*ti_in - 1)/({$vcom}.tv_in + ti_in + 2)
let tdb_fl = db(t_fl)
let tdb_in = db(t_in)
let tph_fl = 180/pi*cph(t_fl)
let tph_in = 180/pi*cph(t_in)
let cm_follower_cross = -1
let cm_integrator_cross = -1
let cm_follower_phase = -1000
let cm_integrator_phase = -1000
let cm_loop_mid = -1000
meas ac cm_follower_cross when tdb_fl=0
meas ac cm_integrator_cross when tdb_in=0
meas ac cm_follower_phase find tph_fl when tdb_fl=0
meas ac cm_integrator_phase find tph_in when tdb_in=0
meas ac cm_loop_mid find tdb_in at=1k
if cm_follower_phase > -1000
  let cm_pm_follower_deg = 180 + cm_follower_phase
  echo "cm_pm_follower_deg = $&cm_pm_follower_deg"
end
if cm_integrator_phase > -1000
  let cm_pm_integrator_deg = 180 + cm_integrator_phase
  echo "cm_pm_integrator_deg = $&cm_pm_integrator_deg"
end
if cm_follower_phase > -1000
  if cm_integrator_phase > -1000
    let cm_pm_deg = cm_pm_follower_deg
    if cm_pm_integrator_deg < cm_pm_deg
      let cm_pm_deg = cm_pm_integrator_deg
    end
    echo "cm_pm_deg = $&cm_pm_deg"
  end
end
if cm_follower_cross > 0
  let fc_cm_follower_hz = cm_follower_cross
  echo "fc_cm_follower_hz = $&fc_cm_follower_hz"
end
if cm_integrator_cross > 0
  let fc_cm_integrator_hz = cm_integrator_cross
  echo "fc_cm_integrator_hz = $&fc_cm_integrator_hz"
end
if cm_loop_mid > -1000
  let cm_loop_1k_db = cm_loop_mid
  echo "cm_loop_1k_db = $&cm_loop_1k_db"
end

* OUTPUT SWING
* Gain, and the smallest saturation margin of the signal and bias devices, with each output 0.2 V from
* vag. The sink replica (xmnr and its cascode) is left out. Its cascode works in triode to give xmnr the
* sink drain voltage, and at ff_hot xmnr sits at the edge of saturation, which cmc_crep_mv shows.
alter @iprp_fl[acmag] = 0
alter @iprn_fl[acmag] = 0
alter @iprp_in[acmag] = 0
alter @iprn_in[acmag] = 0
alter @vin_ol[acmag] = 0.5
foreach shift -0.4 0.4
  alter @vsh_ol[dc] = $shift
  op
  let margin = 1
  foreach device xmin1 xmin2 xmtc xmtail xmnc1 xmnc2 xmns1 xmns2 xmnt xmncp
    let gap = @n.xota.{$device}.nsg13_lv_nmos[vds] - @n.xota.{$device}.nsg13_lv_nmos[vdss]
    let margin = (margin + gap - abs(margin - gap))/2
  end
  foreach device xmps1 xmps2 xmpc1 xmpc2 xmpbn xmpcn xmpr
    let gap = @n.xota.{$device}.nsg13_lv_pmos[vds] - @n.xota.{$device}.nsg13_lv_pmos[vdss]
    let margin = (margin + gap - abs(margin - gap))/2
  end
  if $shift < 0
    set lowplot = $curplot
  else
    set highplot = $curplot
  end
end
let margin_low = {$lowplot}.margin
let margin_high = {$highplot}.margin
let sat_margin_mv = (margin_low + margin_high - abs(margin_low - margin_high))/2*1e3
echo "sat_margin_mv = $&sat_margin_mv"
alter @vsh_ol[dc] = -0.4
ac dec 1 1 10
let glo_db = db((v(outp_ol) - v(outn_ol))/(v(inp_ol) - v(inn_ol)))
let gain_low = -1000
meas ac gain_low find glo_db at=1
if gain_low > -1000
  let a0_lo_db = gain_low
  echo "a0_lo_db = $&a0_lo_db"
end
alter @vsh_ol[dc] = 0.4
ac dec 1 1 10
let ghi_db = db((v(outp_ol) - v(outn_ol))/(v(inp_ol) - v(inn_ol)))
let gain_high = -1000
meas ac gain_high find ghi_db at=1
if gain_high > -1000
  let a0_hi_db = gain_high
  echo "a0_hi_db = $&a0_hi_db"
end
alter @vsh_ol[dc] = 0

* INTEGRATOR STEPS
* 200 mV a side (400 mV differential) at 1 us and back at 32 us, each judged against its value 0.1 us
* before the next edge, to 0.1% of the differential step. The longest step is 25 ns, as in the ota block bench.
tran 5n 62u 0 25n
let vdiff_in = v(fbp_in) - v(fbn_in)
let vcm_in = ((v(fbp_in) + v(fbn_in))/2 - v(vag))*1e3
let rest_level = -1000
let high_level = -1000
let low_level = -1000
meas tran rest_level find vdiff_in at=0.9u
meas tran high_level find vdiff_in at=31.9u
meas tran low_level find vdiff_in at=61.9u
let cm_peak = -1
let cm_trough = 1000
meas tran cm_peak max vcm_in
meas tran cm_trough min vcm_in
if cm_peak > -1
  if cm_trough < 1000
    let cm_step_mv = cm_peak
    if abs(cm_trough) > abs(cm_peak)
      let cm_step_mv = cm_trough
    end
    echo "cm_step_mv = $&cm_step_mv"
  end
end
if rest_level > -1000
  if high_level > -1000
    if low_level > -1000
      let band_up = 1e-3*abs(high_level - rest_level)
      let band_down = 1e-3*abs(high_level - low_level)
      let first = time lt 31.95u
      let error_up = (abs(vdiff_in - high_level) - band_up)*first - (1 - first)
      let error_down = (abs(vdiff_in - low_level) - band_down)*(1 - first) - first
      let rise_exit = -1
      let fall_exit = -1
      meas tran rise_exit when error_up=0 fall=last
      meas tran fall_exit when error_down=0 fall=last
      let step_mv = (high_level - rest_level)*1e3
      echo "step_mv = $&step_mv"
      if rise_exit > 0
        if fall_exit > 0
          let t_settle_up_us = (rise_exit - 1u)*1e6
          let t_settle_down_us = (fall_exit - 32u)*1e6
          let t_settle_us = t_settle_up_us
          if t_settle_down_us > t_settle_up_us
            let t_settle_us = t_settle_down_us
          end
          echo "t_settle_us = $&t_settle_us"
          echo "t_settle_up_us = $&t_settle_up_us"
          echo "t_settle_down_us = $&t_settle_down_us"
        end
      end
    end
  end
end
.endc
.end
