.subckt tgate a b en enb vdd vss
xn a en b vss sg13_lv_nmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 7.2k with the pMOS at vag, ss_cold 1.08 V; L 0.4u for the lower threshold
xp a enb b vdd sg13_lv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the nMOS width for its lower mobility

* WIRE LOAD ESTIMATES
cwa a vss 0.5f
cwb b vss 0.5f
.ends
