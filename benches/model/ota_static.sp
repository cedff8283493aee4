Static curves and noise of the OTA for the filter model
* model/bench.py writes the corner's header and cells above this body and runs it in $SIGNOFF_DIR.
.param vlow = 1.08

* REFERENCES
vag vag 0 {vdd/2}
vaglow aglow 0 {vlow/2}
vsh shift 0 dc 0

* STATIC CURVES
* ein sets inn to vag plus the output's distance from its target, so at DC the OTA input is exactly
* target - out. One copy for each OTA bias, at 1.08 V and at the corner's supply.
.subckt static_curve out ag shift params: supply=1.2 bias=200n
vsup vsup 0 {supply}
ib ib 0 {bias}
xota ag inn out ib vsup 0 ota
etarget target ag shift 0 1
ein inn ag out target 1
.ends
xs1l o1l aglow shift static_curve supply={vlow} bias=250n
xs2l o2l aglow shift static_curve supply={vlow} bias=150n
xs1c o1c vag shift static_curve supply={vdd} bias=250n
xs2c o2c vag shift static_curve supply={vdd} bias=150n

* NOISE
* The same loop at the block bias of 200 nA. Its feedback is noiseless, so inoise is the OTA's input noise.
vdd_n vdd_n 0 {vdd}
ib_n ib_n 0 200n
vin_n inp_n vag dc 0 ac 1
xota_n inp_n inn_n out_n ib_n vdd_n 0 ota
ein_n inn_n vag out_n vag 1

.control
set wr_singlescale
set wr_vecnames

dc vsh -0.6 0.6 5m
wrdata static.dat v(shift) v(aglow) v(vag) v(o1l) v(o2l) v(o1c) v(o2c)

noise v(out_n) vin_n dec 20 1 1meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
