200 Hz differential sine through the fully differential OTA for the filter model
* model/bench_fd.py writes the corner's header and cells above this body and runs it in $SIGNOFF_DIR.
.param vlow = 1.08

* REFERENCES
vag vag 0 {vdd/2}
vaglow aglow 0 {vlow/2}

* 200 HZ DIFFERENTIAL SINE
* OTA2's bias into an inverting stage of Cin and Cfb (83 units each) on each side with the 2 pF ADC load, at
* 1.08 V and at the corner's supply. amplitude is differential. 10 Gohm across each Cfb holds its summing
* node at DC with a corner of 2.6 Hz. The common mode is held as in the ota_fd block bench: 4 units of
* sense capacitance from each output to cmc, and a servo to the replica that the 1e5 s filter freezes
* over the run.
.subckt sine_stage outp outn ag params: supply=1.2 amplitude=0.1
vsup vsup 0 {supply}
ib ib 0 150n
vsrcp srcp 0 dc {supply/2} sin({supply/2} {amplitude/2} 200 0 0 0)
vsrcn srcn 0 dc {supply/2} sin({supply/2} {-amplitude/2} 200 0 0 0)
rsrcp srcp inp 10k
rsrcn srcn inn 10k
xcinp inp xp cap_cmim w=63.77u l=63.77u
xcinn inn xn cap_cmim w=63.77u l=63.77u
xcfbp xp outp cap_cmim w=63.77u l=63.77u
xcfbn xn outn cap_cmim w=63.77u l=63.77u
rfbp xp outp 10g
rfbn xn outn 10g
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u
xota xn xp outp outn cmc crep ib vsup 0 ota_fd
xcsp outp cmc cap_cmim w=14u l=14u
xcsn outn cmc cap_cmim w=14u l=14u
bsc sc 0 v = 100*((v(outp) + v(outn))/2 - v(ag))
rsc sc lpc 1g
csc lpc 0 100u
bcm drive 0 v = v(crep) + v(lpc)
rcm drive cmc 1e10
.ends
xl1 l1p l1n aglow sine_stage supply={vlow} amplitude=0.08
xl2 l2p l2n aglow sine_stage supply={vlow} amplitude=0.16
xl3 l3p l3n aglow sine_stage supply={vlow} amplitude=0.24
xl4 l4p l4n aglow sine_stage supply={vlow} amplitude=0.32
xl5 l5p l5n aglow sine_stage supply={vlow} amplitude=0.40
xl6 l6p l6n aglow sine_stage supply={vlow} amplitude=0.48
xl7 l7p l7n aglow sine_stage supply={vlow} amplitude=0.56
xl8 l8p l8n aglow sine_stage supply={vlow} amplitude=0.64
xl9 l9p l9n aglow sine_stage supply={vlow} amplitude=0.72
xl10 l10p l10n aglow sine_stage supply={vlow} amplitude=0.80
xl11 l11p l11n aglow sine_stage supply={vlow} amplitude=0.88
xl12 l12p l12n aglow sine_stage supply={vlow} amplitude=0.96
xl13 l13p l13n aglow sine_stage supply={vlow} amplitude=1.04
xl14 l14p l14n aglow sine_stage supply={vlow} amplitude=1.12
xl15 l15p l15n aglow sine_stage supply={vlow} amplitude=1.20
xl16 l16p l16n aglow sine_stage supply={vlow} amplitude=1.28
xc1 c1p c1n vag sine_stage supply={vdd} amplitude=0.08
xc2 c2p c2n vag sine_stage supply={vdd} amplitude=0.16
xc3 c3p c3n vag sine_stage supply={vdd} amplitude=0.24
xc4 c4p c4n vag sine_stage supply={vdd} amplitude=0.32
xc5 c5p c5n vag sine_stage supply={vdd} amplitude=0.40
xc6 c6p c6n vag sine_stage supply={vdd} amplitude=0.48
xc7 c7p c7n vag sine_stage supply={vdd} amplitude=0.56
xc8 c8p c8n vag sine_stage supply={vdd} amplitude=0.64
xc9 c9p c9n vag sine_stage supply={vdd} amplitude=0.72
xc10 c10p c10n vag sine_stage supply={vdd} amplitude=0.80
xc11 c11p c11n vag sine_stage supply={vdd} amplitude=0.88
xc12 c12p c12n vag sine_stage supply={vdd} amplitude=0.96
xc13 c13p c13n vag sine_stage supply={vdd} amplitude=1.04
xc14 c14p c14n vag sine_stage supply={vdd} amplitude=1.12
xc15 c15p c15n vag sine_stage supply={vdd} amplitude=1.20
xc16 c16p c16n vag sine_stage supply={vdd} amplitude=1.28

* One cycle after 0.5 ms, once the stage has settled from the operating point.
.control
set wr_singlescale
set wr_vecnames
tran 2u 5.5m 0 2u
wrdata sine.dat v(aglow) v(vag) v(l1p) v(l1n) v(l2p) v(l2n) v(l3p) v(l3n) v(l4p) v(l4n) v(l5p) v(l5n) v(l6p) v(l6n) v(l7p) v(l7n) v(l8p) v(l8n) v(l9p) v(l9n) v(l10p) v(l10n) v(l11p) v(l11n) v(l12p) v(l12n) v(l13p) v(l13n) v(l14p) v(l14n) v(l15p) v(l15n) v(l16p) v(l16n) v(c1p) v(c1n) v(c2p) v(c2n) v(c3p) v(c3n) v(c4p) v(c4n) v(c5p) v(c5n) v(c6p) v(c6n) v(c7p) v(c7n) v(c8p) v(c8n) v(c9p) v(c9n) v(c10p) v(c10n) v(c11p) v(c11n) v(c12p) v(c12n) v(c13p) v(c13n) v(c14p) v(c14n) v(c15p) v(c15n) v(c16p) v(c16n)
rusage time
.endc
.end
