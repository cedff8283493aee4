.subckt cmfb outp outn cmc crep vag ch chb sh shb pre vdd vss

* SENSE CAPACITORS
* Bottom plates on the outputs, so their plate parasitic loads the OTA and not the control node.
xcsp_0 cmc outp cap_cmim w=7u l=7u ; four units a side, 0.3 pF against about 90 fF of sink gates on cmc
xcsp_1 cmc outp cap_cmim w=7u l=7u
xcsp_2 cmc outp cap_cmim w=7u l=7u
xcsp_3 cmc outp cap_cmim w=7u l=7u
xcsn_0 cmc outn cap_cmim w=7u l=7u
xcsn_1 cmc outn cap_cmim w=7u l=7u
xcsn_2 cmc outn cap_cmim w=7u l=7u
xcsn_3 cmc outn cap_cmim w=7u l=7u

* REFRESH CAPACITORS
* One unit a side, a quarter of the sense capacitor, so a refresh moves cmc by a fifth of its error.
xcrp rtp rbp cap_cmim w=7u l=7u
xcrn rtn rbn cap_cmim w=7u l=7u

* CHARGE PHASE, VAG ON THE BOTTOM PLATES, REPLICA ON THE TOP
xchpn rbp ch vag vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 75 fF settles in ns, so minimum width
xchpp rbp chb vag vdd sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pMOS half for vag near the nMOS threshold
xchnn rbn ch vag vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matched to xchpn
xchnp rbn chb vag vdd sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched to xchpp
xchtp rtp ch crep vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum gate area, whose tunnelling current charges the top plates
xchtn rtn ch crep vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to xchtp

* SHARE PHASE, OUTPUTS ON THE BOTTOM PLATES, CONTROL NODE ON THE TOP
xshpn rbp sh outp vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same as the charge switches
xshpp rbp shb outp vdd sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; outputs swing to vag + 0.3 V
xshnn rbn sh outn vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matched to xshpn
xshnp rbn shb outn vdd sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched to xshpp
xshtp rtp sh cmc vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 10 pA of gate current from a 0.3/0.4 um switch moved the common mode by 9 mV
xshtn rtn sh cmc vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to xshtp

* PRECHARGE
* Holds cmc on the replica in power-down and for the first counted periods. The replica sits at 0.15 to
* 0.35 V, so the nMOS alone conducts, and its gate is low in normal operation.
xpre cmc pre crep vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off with its gate at vss and little tunnelling

* WIRE LOAD ESTIMATES
cwcmc cmc vss 3f
cwrtp rtp vss 0.5f
cwrtn rtn vss 0.5f
cwrbp rbp vss 1.5f
cwrbn rbn vss 1.5f
.ends
