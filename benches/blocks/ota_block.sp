OTA block bench

* REFERENCES
vag vag 0 {vdd/2}

* OPEN LOOP INTO 12 PF
* The servo drives inn through a 1e5 s filter that holds out at vag plus the shift of vsh_ol. Its loop
* crosses unity near 0.01 Hz.
vdd_ol vdd_ol 0 {vdd}
ib_ol ib_ol 0 200n
rpd_ol ib_ol vdd_ol 1e15
vin_ol inp_ol vag dc 0 ac 1
xota inp_ol inn_ol out_ol ib_ol vdd_ol 0 ota
xcl_ol out_ol 0 cap_cmim w=89u l=89u
vsh_ol target_ol vag dc 0
esv_ol servo_ol 0 out_ol target_ol 1
rsv_ol servo_ol lp_ol 1g
csv_ol lp_ol 0 100u
ein_ol inn_ol vag lp_ol 0 1

* SHORT-CIRCUIT TRANSCONDUCTANCE
* gm_us is the output current into a source held at vag per volt of differential input, at 1 Hz.
vdd_gm vdd_gm 0 {vdd}
ib_gm ib_gm 0 200n
vin_gm inp_gm vag dc 0 ac 1
xota_gm inp_gm vag out_gm ib_gm vdd_gm 0 ota
vsc_gm out_gm vag dc 0

* UNITY-GAIN FOLLOWER INTO 1.5 PF
vdd_fl vdd_fl 0 {vdd}
ib_fl ib_fl 0 200n
xota_fl vag fb_fl out_fl ib_fl vdd_fl 0 ota
vpr_fl fb_fl out_fl dc 0 ac 0
ipr_fl 0 out_fl dc 0 ac 0
xcl_fl fb_fl 0 cap_cmim w=31.6u l=31.6u

* INTEGRATOR IN THE TRANSFER PHASE
* C1 of 141 units, 174 units on the summing node (Cin, Cfb, Cdamp) and Ccpl of 83 units on the output give
* a feedback factor near 0.44 and an effective load near 12 pF. The servo acts as 1 Gohm across C1 at DC and
* holds its current through the 1 s filter during the steps. An inductor there stalls the transient, and the
* 1e13 ohm resistor only keeps the summing node from looking singular to the solver.
vdd_in vdd_in 0 {vdd}
ib_in ib_in 0 200n
xota_in vag x_in out_in ib_in vdd_in 0 ota
vpr_in fb_in out_in dc 0 ac 0
ipr_in 0 out_in dc 0 ac 0
xc1_in x_in fb_in cap_cmim w=83.12u l=83.12u
xcs_in x_in st_in cap_cmim w=92.34u l=92.34u
xcl_in fb_in 0 cap_cmim w=63.77u l=63.77u
esv_in servo_in 0 fb_in x_in 1
rsv_in servo_in lp_in 1meg
csv_in lp_in 0 1u
gsv_in fb_in x_in lp_in 0 1n
rx_in x_in vag 1e13
vst_in st_in vag dc 0 pulse(0 -0.162 1u 10n 10n 30.99u 100u)

* LOAD CAPACITOR CHECK
vcap cap_top 0 dc 0 ac 1
xcap cap_top 0 cap_cmim w=89u l=89u

.control
* POWER-DOWN
* The bias cell releases the sink and pulls ibias to vdd.
alter ib_ol dc = 0
alter rpd_ol = 1
op
let idd_off_na = -i(vdd_ol)*1e9
echo "idd_off_na = $&idd_off_na"
alter ib_ol dc = 200n
alter rpd_ol = 1e15

* BIAS POINT
op
let idd_ua = (-i(vdd_ol) - 200n)*1e6
echo "idd_ua = $&idd_ua"

* SLEW CURRENT
* Output current into the source at vag with the pair steered fully each way; the smaller one counts.
alter vin_gm dc = 0.3
op
let islew_up = abs(i(vsc_gm))
set upplot = $curplot
alter vin_gm dc = -0.3
op
let islew_down = abs(i(vsc_gm))
alter vin_gm dc = 0
let islew_up = {$upplot}.islew_up
let islew_ua = (islew_up + islew_down - abs(islew_up - islew_down))/2*1e6
let islew_up_ua = islew_up*1e6
let islew_down_ua = islew_down*1e6
echo "islew_ua = $&islew_ua"
echo "islew_up_ua = $&islew_up_ua"
echo "islew_down_ua = $&islew_down_ua"

* VOLTAGE INJECTION
alter @vpr_fl[acmag] = 1
alter @vpr_in[acmag] = 1
ac dec 20 1 1g
set vinj = $curplot
let gol_db = db(v(out_ol)/(v(inp_ol) - v(inn_ol)))
let gain_dc = -1000
meas ac gain_dc find gol_db at=1
meas ac unity_cross when gol_db=0
let a0_db = gain_dc
let gbw_hz = unity_cross
let gm_mag = mag(i(vsc_gm)/v(inp_gm))
meas ac gm_dc find gm_mag at=1
let gm_us = gm_dc*1e6
let cap_f = mag(i(vcap))/(2*pi*frequency)
meas ac cap_check find cap_f at=1k
let cload_pf = cap_check*1e12
echo "a0_db = $&a0_db"
if gain_dc > -1000
  let gain_db = gain_dc
  echo "gain_db = $&gain_db"
end
echo "gbw_hz = $&gbw_hz"
echo "gm_us = $&gm_us"
echo "cload_pf = $&cload_pf"
let tv_fl = -v(out_fl)/v(fb_fl)
let tv_in = -v(out_in)/v(fb_in)

* CURRENT INJECTION
alter @vpr_fl[acmag] = 0
alter @vpr_in[acmag] = 0
alter @ipr_fl[acmag] = 1
alter @ipr_in[acmag] = 1
alter @vin_ol[acmag] = 0
alter @vin_gm[acmag] = 0
alter @vcap[acmag] = 0
ac dec 20 1 1g
let il_fl = -i(vpr_fl)
let il_in = -i(vpr_in)
let ti_fl = (1 - il_fl)/il_fl
let ti_in = (1 - il_in)/il_in
let t_fl = ({$vinj}.tv_fl*ti_fl - 1)/({$vinj}.tv_fl + ti_fl + 2)
let t_in = ({$vinj}.tv_in*ti_in - 1)/({$vinj}.tv_in + ti_in + 2)
let tdb_fl = db(t_fl)
let tdb_in = db(t_in)
let tph_fl = 180/pi*cph(t_fl)
let tph_in = 180/pi*cph(t_in)
meas ac follower_cross when tdb_fl=0
meas ac integrator_cross when tdb_in=0
meas ac follower_phase find tph_fl when tdb_fl=0
meas ac integrator_phase find tph_in when tdb_in=0
let pm_follower_deg = 180 + follower_phase
let pm_integrator_deg = 180 + integrator_phase
let fc_follower_hz = follower_cross
let fc_integrator_hz = integrator_cross
echo "pm_follower_deg = $&pm_follower_deg"
echo "pm_integrator_deg = $&pm_integrator_deg"
echo "fc_follower_hz = $&fc_follower_hz"
echo "fc_integrator_hz = $&fc_integrator_hz"

* OUTPUT SWING
alter @ipr_fl[acmag] = 0
alter @ipr_in[acmag] = 0
alter @vin_ol[acmag] = 1
alter @vsh_ol[dc] = -0.28
ac dec 1 1 10
let glo_db = db(v(out_ol)/(v(inp_ol) - v(inn_ol)))
meas ac gain_low find glo_db at=1
let a0_lo_db = gain_low
echo "a0_lo_db = $&a0_lo_db"
alter @vsh_ol[dc] = 0.28
ac dec 1 1 10
let ghi_db = db(v(out_ol)/(v(inp_ol) - v(inn_ol)))
meas ac gain_high find ghi_db at=1
let a0_hi_db = gain_high
echo "a0_hi_db = $&a0_hi_db"
alter @vsh_ol[dc] = 0

* INTEGRATOR STEPS
* A 200 mV rise at 1 us and the fall back at 32 us, each judged against its value 0.1 us before the next edge.
* A 25 ns longest step: at 5 ns the 12,400 forced points took about 300 s at tt on signoff's extraction,
* against 52 s here, and the settling times moved by 1 ns (doc/ci_time.md).
tran 5n 62u 0 25n
meas tran rest_level find v(fb_in) at=0.9u
meas tran high_level find v(fb_in) at=31.9u
meas tran low_level find v(fb_in) at=61.9u
let band_up = 1e-3*abs(high_level - rest_level)
let band_down = 1e-3*abs(high_level - low_level)
let first = time lt 31.95u
let error_up = (abs(v(fb_in) - high_level) - band_up)*first - (1 - first)
let error_down = (abs(v(fb_in) - low_level) - band_down)*(1 - first) - first
meas tran rise_exit when error_up=0 fall=last
meas tran fall_exit when error_down=0 fall=last
let t_settle_up_us = (rise_exit - 1u)*1e6
let t_settle_down_us = (fall_exit - 32u)*1e6
let step_mv = (high_level - rest_level)*1e3
let t_settle_us = t_settle_up_us
if t_settle_down_us > t_settle_up_us
  let t_settle_us = t_settle_down_us
end
echo "t_settle_us = $&t_settle_us"
echo "t_settle_up_us = $&t_settle_up_us"
echo "t_settle_down_us = $&t_settle_down_us"
echo "step_mv = $&step_mv"
.endc
.end
