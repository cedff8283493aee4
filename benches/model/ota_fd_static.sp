Static curves and noise of the fully differential OTA for the filter model
* model/bench_fd.py writes the corner's header and cells above this body and runs it in $SIGNOFF_DIR.
.param vlow = 1.08

* REFERENCES
vag vag 0 {vdd/2}
vaglow aglow 0 {vlow/2}
vsh shift 0 dc 0

* STATIC CURVES
* binp and binn put the inputs either side of ag by half of target - (outp - outn), so at DC the
* differential input is exactly the target less the differential output. The output common mode is held
* as in the ota bench of echolp_fd: cmc is driven through 1 Gohm to the replica plus 5 times the output
* common-mode error, within 0.5 V of the replica. One copy for each OTA bias, at 1.08 V and at the
* corner's supply.
.subckt static_curve outp outn ag shift params: supply=1.2 bias=200n
vsup vsup 0 {supply}
ib ib 0 {bias}
xota inp inn outp outn cmc crep ib vsup 0 ota_fd
binp inp 0 v = v(ag) + (v(shift) - v(outp) + v(outn))/2
binn inn 0 v = v(ag) - (v(shift) - v(outp) + v(outn))/2
bcm cmu 0 v = v(crep) + 0.5*tanh(5*((v(outp) + v(outn))/2 - v(ag))/0.5)
rcm cmu cmc 1e9
.ends
xs1l o1lp o1ln aglow shift static_curve supply={vlow} bias=250n
xs2l o2lp o2ln aglow shift static_curve supply={vlow} bias=150n
xs1c o1cp o1cn vag shift static_curve supply={vdd} bias=250n
xs2c o2cp o2cn vag shift static_curve supply={vdd} bias=150n

* NOISE
* A differential follower at the block bias of 200 nA: each output feeds back to the opposite input, and
* the source sits in series with the non-inverting one. The feedback is noiseless, so inoise is the OTA's
* differential input noise.
vdd_n vdd_n 0 {vdd}
ib_n ib_n 0 200n
vin_n inp_n outn_n dc 0 ac 1
xota_n inp_n outp_n outp_n outn_n cmc_n crep_n ib_n vdd_n 0 ota_fd
bcm_n cmu_n 0 v = v(crep_n) + 0.5*tanh(5*((v(outp_n) + v(outn_n))/2 - v(vag))/0.5)
rcm_n cmu_n cmc_n 1e9

* STARTING GUESS
.nodeset v(xs1l.cmc)=0.3 v(xs2l.cmc)=0.3 v(xs1c.cmc)=0.3 v(xs2c.cmc)=0.3 v(cmc_n)=0.3

.control
set wr_singlescale
set wr_vecnames

dc vsh -1.2 1.2 10m
wrdata static.dat v(shift) v(aglow) v(vag) v(o1lp) v(o1ln) v(o2lp) v(o2ln) v(o1cp) v(o1cn) v(o2cp) v(o2cn)

noise v(outp_n, outn_n) vin_n dec 20 1 1meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
