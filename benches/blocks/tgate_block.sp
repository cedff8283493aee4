tgate on-resistance and off-leakage
.csparam vddc = {vdd}

* ON SWITCH, 10 MV ACROSS IT
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 0.6
vab b a 0.01
xon a b en enb vdd 0 tgate

* OPEN SWITCH, FULL SWING ACROSS IT
voff off 0 0
voffb offb 0 {vdd}
vc c 0 {vdd/2-0.28}
vd d 0 {vdd/2+0.28}
xoff c d off offb vdd 0 tgate

.control
op
let leak_pa = abs(i(vd))*1e12
echo "leak_pa = $&leak_pa"
dc va 0.1 1.2 0.005
let ron = -0.01/i(vab)
let mid = vddc/2
let lo = vddc/2 - 0.28
let hi = vddc/2 + 0.28
meas dc ron_vag find ron at=$&mid
meas dc ron_lo find ron at=$&lo
meas dc ron_hi find ron at=$&hi
let ron_vag_kohm = ron_vag/1000
let ron_max_kohm = max(max(ron_vag, ron_lo), ron_hi)/1000
echo "ron_vag_kohm = $&ron_vag_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
