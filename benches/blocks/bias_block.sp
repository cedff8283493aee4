bias mirror currents, compliance and power-down
.csparam vddc = {vdd}

* MIRROR INTO PMOS DIODES AS IN THE OTA
vdd vdd 0 {vdd}
iref vdd ref 100n
vpd pd 0 0
vm1 vdd d1 0
vm2 vdd d2 0
xd1 o1 o1 d1 d1 sg13_lv_pmos w=2u l=2u
xd2 o2 o2 d2 d2 sg13_lv_pmos w=2u l=2u
xbias ref pd o1 o2 vdd 0 bias

* COMPLIANCE
vddb vddb 0 {vdd}
irefb vddb refb 100n
vo1b vddb o1b 0.45
vo2b vddb o2b 0.45
xbiasb refb 0 o1b o2b vddb 0 bias

.control
op
let ib1_na = i(vm1)*1e9
let ib2_na = i(vm2)*1e9
let idd_na = -i(vdd)*1e9
let v_ib1 = v(o1)
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
echo "idd_na = $&idd_na"
echo "v_ib1 = $&v_ib1"
dc vo1b 0.2 0.9 0.01
let i1 = i(vo1b)*1e9
meas dc i_030 find i1 at=0.3
meas dc i_060 find i1 at=0.6
let compliance_pct = 100*(i_030 - i_060)/i_060
echo "compliance_pct = $&compliance_pct"
alter vpd dc = $&vddc
op
let idd_pd_na = -i(vdd)*1e9
let ib1_pd_na = i(vm1)*1e9
echo "idd_pd_na = $&idd_pd_na"
echo "ib1_pd_na = $&ib1_pd_na"
.endc
.end
