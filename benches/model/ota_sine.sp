200 Hz sine through the OTA for the filter model
* model/bench.py writes the corner's header and cells above this body and runs it in $SIGNOFF_DIR.
.param vlow = 1.08

* REFERENCES
vag vag 0 {vdd/2}
vaglow aglow 0 {vlow/2}

* 200 HZ SINE
* OTA2's bias into an inverting stage of Cin and Cfb (83 units each) with the 2 pF ADC load, at 1.08 V and at
* the corner's supply. 10 Gohm across Cfb holds the summing node at DC with a corner of 2.6 Hz and keeps the
* gate leakage of the input pair from moving the output.
.subckt sine_stage out ag params: supply=1.2 amplitude=0.1
vsup vsup 0 {supply}
ib ib 0 150n
vsrc src 0 dc {supply/2} sin({supply/2} {amplitude} 200 0 0 0)
rsrc src in 10k
xcin in x cap_cmim w=63.77u l=63.77u
xcfb x out cap_cmim w=63.77u l=63.77u
rfb x out 10g
xcl out 0 cap_cmim w=36.5u l=36.5u
xota ag x out ib vsup 0 ota
.ends
xl1 l1 aglow sine_stage supply={vlow} amplitude=0.04
xl2 l2 aglow sine_stage supply={vlow} amplitude=0.08
xl3 l3 aglow sine_stage supply={vlow} amplitude=0.12
xl4 l4 aglow sine_stage supply={vlow} amplitude=0.16
xl5 l5 aglow sine_stage supply={vlow} amplitude=0.20
xl6 l6 aglow sine_stage supply={vlow} amplitude=0.24
xl7 l7 aglow sine_stage supply={vlow} amplitude=0.28
xl8 l8 aglow sine_stage supply={vlow} amplitude=0.32
xl9 l9 aglow sine_stage supply={vlow} amplitude=0.36
xl10 l10 aglow sine_stage supply={vlow} amplitude=0.40
xl11 l11 aglow sine_stage supply={vlow} amplitude=0.44
xl12 l12 aglow sine_stage supply={vlow} amplitude=0.48
xl13 l13 aglow sine_stage supply={vlow} amplitude=0.52
xl14 l14 aglow sine_stage supply={vlow} amplitude=0.56
xl15 l15 aglow sine_stage supply={vlow} amplitude=0.60
xl16 l16 aglow sine_stage supply={vlow} amplitude=0.64
xc1 c1 vag sine_stage supply={vdd} amplitude=0.04
xc2 c2 vag sine_stage supply={vdd} amplitude=0.08
xc3 c3 vag sine_stage supply={vdd} amplitude=0.12
xc4 c4 vag sine_stage supply={vdd} amplitude=0.16
xc5 c5 vag sine_stage supply={vdd} amplitude=0.20
xc6 c6 vag sine_stage supply={vdd} amplitude=0.24
xc7 c7 vag sine_stage supply={vdd} amplitude=0.28
xc8 c8 vag sine_stage supply={vdd} amplitude=0.32
xc9 c9 vag sine_stage supply={vdd} amplitude=0.36
xc10 c10 vag sine_stage supply={vdd} amplitude=0.40
xc11 c11 vag sine_stage supply={vdd} amplitude=0.44
xc12 c12 vag sine_stage supply={vdd} amplitude=0.48
xc13 c13 vag sine_stage supply={vdd} amplitude=0.52
xc14 c14 vag sine_stage supply={vdd} amplitude=0.56
xc15 c15 vag sine_stage supply={vdd} amplitude=0.60
xc16 c16 vag sine_stage supply={vdd} amplitude=0.64

.control
set wr_singlescale
set wr_vecnames
tran 2u 10.5m 0 2u
wrdata sine.dat v(aglow) v(vag) v(xl1.in) v(l1) v(xl2.in) v(l2) v(xl3.in) v(l3) v(xl4.in) v(l4) v(xl5.in) v(l5) v(xl6.in) v(l6) v(xl7.in) v(l7) v(xl8.in) v(l8) v(xl9.in) v(l9) v(xl10.in) v(l10) v(xl11.in) v(l11) v(xl12.in) v(l12) v(xl13.in) v(l13) v(xl14.in) v(l14) v(xl15.in) v(l15) v(xl16.in) v(l16) v(xc1.in) v(c1) v(xc2.in) v(c2) v(xc3.in) v(c3) v(xc4.in) v(c4) v(xc5.in) v(c5) v(xc6.in) v(c6) v(xc7.in) v(c7) v(xc8.in) v(c8) v(xc9.in) v(c9) v(xc10.in) v(c10) v(xc11.in) v(c11) v(xc12.in) v(c12) v(xc13.in) v(c13) v(xc14.in) v(c14) v(xc15.in) v(c15) v(xc16.in) v(c16)
.endc
.end
