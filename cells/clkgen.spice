.subckt clkgen clk pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb prech tie tieb vdd vss

* CLOCK GATING
* In power-down enable2 is held high, so p2 and p2d are parked high and every switched plate sits at vag
* or vin. The parked p2d is the first pulse that the reset counter sees after the release.
xenable2_pa enable2 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xenable2_pb enable2 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xenable2_na enable2 clk enable2_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack of two, clk on top so it toggles no charge in power-down
xenable2_nb enable2_stack pdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack of two
xenable1_pa enable1_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum stack of two
xenable1_pb enable1 enable2 enable1_stack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum stack of two
xenable1_na enable1 enable2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xenable1_nb enable1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xpdb_n pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xpdb_p pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* PHASE 1
xp1n_pa p1n enable1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp1n_pb p1n clear2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp1n_na p1n enable1 p1n_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack of two
xp1n_nb p1n_stack clear2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack of two
xp1_n p1 p1n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge under 5 ns into 100 fF
xp1_p p1 p1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge under 5 ns into 100 fF
xearly1_n early1 p1n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xearly1_p early1 p1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp1b_n p1b early1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge under 5 ns into 100 fF
xp1b_p p1b early1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge under 5 ns into 100 fF
xdelay1_p1 delay1_s1 early1 vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; late delay current
xdelay1_p2 delay1 early1 delay1_s1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; late delay current
xdelay1_n delay1 early1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; resets fast
xdelay1_c vdd delay1 vdd vdd sg13_lv_pmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; late delay cap
xlate1_n late1 delay1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L restore
xlate1_p late1 delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L restore
xlate1b_n late1b late1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xlate1b_p late1b late1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp1d_n p1d late1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xp1d_p p1d late1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xp1db_n p1db late1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xp1db_p p1db late1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xguard1_p1 guard1_s1 p1d vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gap delay current
xguard1_p2 guard1 p1d guard1_s1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gap delay current
xguard1_n guard1 p1d vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; resets fast
xguard1_c vdd guard1 vdd vdd sg13_lv_pmos w=1u l=1.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gap delay cap
xbusy1_n busy1 guard1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L restore
xbusy1_p busy1 guard1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L restore
xclear1_n clear1 busy1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xclear1_p clear1 busy1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* PHASE 2
xp2n_pa p2n enable2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp2n_pb p2n clear1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp2n_na p2n enable2 p2n_stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack of two
xp2n_nb p2n_stack clear1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack of two
xp2_n p2 p2n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge under 5 ns into 100 fF
xp2_p p2 p2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge under 5 ns into 100 fF
xearly2_n early2 p2n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xearly2_p early2 p2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp2b_n p2b early2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge under 5 ns into 100 fF
xp2b_p p2b early2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge under 5 ns into 100 fF
xdelay2_p1 delay2_s1 early2 vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; late delay current
xdelay2_p2 delay2 early2 delay2_s1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; late delay current
xdelay2_n delay2 early2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; resets fast
xdelay2_c vdd delay2 vdd vdd sg13_lv_pmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; late delay cap
xlate2_n late2 delay2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L restore
xlate2_p late2 delay2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L restore
xlate2b_n late2b late2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xlate2b_p late2b late2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp2d_n p2d late2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xp2d_p p2d late2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xp2db_n p2db late2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xp2db_p p2db late2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xguard2_p1 guard2_s1 p2d vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gap delay current
xguard2_p2 guard2 p2d guard2_s1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gap delay current
xguard2_n guard2 p2d vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; resets fast
xguard2_c vdd guard2 vdd vdd sg13_lv_pmos w=1u l=1.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gap delay cap
xbusy2_n busy2 guard2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L restore
xbusy2_p busy2 guard2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L restore
xclear2_n clear2 busy2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xclear2_p clear2 busy2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* RESET COUNTER
xck_n ck p2d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock of five flops
xck_p ck p2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock
xckb_n ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clock
xckb_p ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clock

* FLOP 1
xm1_in_n m1 ckb vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm1_in_p m1 ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb1_pa mb1 m1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb1_pb mb1 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb1_na mb1 m1 mb1_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb1_nb mb1_stack pdb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf1_n mf1 mb1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf1_p mf1 mb1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm1_fb_n m1 ck mf1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm1_fb_p m1 ckb mf1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs1_in_n s1 ck mb1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs1_in_p s1 ckb mb1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq1_pa q1_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq1_pb q1 s1 q1_stack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq1_na q1 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq1_nb q1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf1_n sf1 q1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf1_p sf1 q1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs1_fb_n s1 ckb sf1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs1_fb_p s1 ck sf1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* FLOP 2
xm2_in_n m2 ckb q1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm2_in_p m2 ck q1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb2_pa mb2 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb2_pb mb2 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb2_na mb2 m2 mb2_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb2_nb mb2_stack pdb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf2_n mf2 mb2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf2_p mf2 mb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm2_fb_n m2 ck mf2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm2_fb_p m2 ckb mf2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs2_in_n s2 ck mb2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs2_in_p s2 ckb mb2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq2_pa q2_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq2_pb q2 s2 q2_stack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq2_na q2 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq2_nb q2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf2_n sf2 q2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf2_p sf2 q2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs2_fb_n s2 ckb sf2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs2_fb_p s2 ck sf2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* FLOP 3
xm3_in_n m3 ckb q2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm3_in_p m3 ck q2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb3_pa mb3 m3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb3_pb mb3 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb3_na mb3 m3 mb3_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb3_nb mb3_stack pdb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf3_n mf3 mb3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf3_p mf3 mb3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm3_fb_n m3 ck mf3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm3_fb_p m3 ckb mf3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs3_in_n s3 ck mb3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs3_in_p s3 ckb mb3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq3_pa q3_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq3_pb q3 s3 q3_stack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq3_na q3 s3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq3_nb q3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf3_n sf3 q3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf3_p sf3 q3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs3_fb_n s3 ckb sf3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs3_fb_p s3 ck sf3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* FLOP 4
xm4_in_n m4 ckb q3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm4_in_p m4 ck q3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb4_pa mb4 m4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb4_pb mb4 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb4_na mb4 m4 mb4_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb4_nb mb4_stack pdb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf4_n mf4 mb4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf4_p mf4 mb4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm4_fb_n m4 ck mf4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm4_fb_p m4 ckb mf4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs4_in_n s4 ck mb4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs4_in_p s4 ckb mb4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq4_pa q4_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq4_pb q4 s4 q4_stack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq4_na q4 s4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq4_nb q4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf4_n sf4 q4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf4_p sf4 q4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs4_fb_n s4 ckb sf4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs4_fb_p s4 ck sf4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* FLOP 5
xm5_in_n m5 ckb q4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm5_in_p m5 ck q4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb5_pa mb5 m5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb5_pb mb5 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb5_na mb5 m5 mb5_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmb5_nb mb5_stack pdb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf5_n mf5 mb5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xmf5_p mf5 mb5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm5_fb_n m5 ck mf5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm5_fb_p m5 ckb mf5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs5_in_n s5 ck mb5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs5_in_p s5 ckb mb5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq5_pa q5_stack pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq5_pb q5 s5 q5_stack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq5_na q5 s5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq5_nb q5 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf5_n sf5 q5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xsf5_p sf5 q5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs5_fb_n s5 ckb sf5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs5_fb_p s5 ck sf5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* RESET OUTPUTS
xrst_n rst q5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xrst_p rst q5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xq5b_n q5b q5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xq5b_p q5b q5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrstb_n rstb q5b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xrstb_p rstb q5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge

* START-UP OUTPUTS
* The fully differential filter precharges its common-mode control nodes until the second counted p2d and
* ties its outputs to vag until the third, so both are released at least a period before the reset opens.
xprech0_n prech0 q2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, q2 drives flop 3 too
xprech0_p prech0 q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xprechb_n prechb prech0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xprechb_p prechb prech0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xprech_n prech prechb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xprech_p prech prechb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xtie0_n tie0 q3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, q3 drives flop 4 too
xtie0_p tie0 q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xtieb_n tieb tie0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xtieb_p tieb tie0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xtie_n tie tieb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xtie_p tie tieb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge

* WIRE LOAD ESTIMATES
cw_enable2_stack enable2_stack vss 1f
cw_enable2 enable2 vss 1f
cw_enable1_stack enable1_stack vss 1f
cw_enable1 enable1 vss 1f
cw_pdb pdb vss 3f
cw_p1n p1n vss 1f
cw_clear2 clear2 vss 1f
cw_p1n_stack p1n_stack vss 1f
cw_early1 early1 vss 1f
cw_delay1_s1 delay1_s1 vss 1f
cw_delay1 delay1 vss 1f
cw_late1 late1 vss 1f
cw_late1b late1b vss 1f
cw_guard1_s1 guard1_s1 vss 1f
cw_guard1 guard1 vss 1f
cw_busy1 busy1 vss 1f
cw_clear1 clear1 vss 1f
cw_p2n p2n vss 1f
cw_p2n_stack p2n_stack vss 1f
cw_early2 early2 vss 1f
cw_delay2_s1 delay2_s1 vss 1f
cw_delay2 delay2 vss 1f
cw_late2 late2 vss 1f
cw_late2b late2b vss 1f
cw_guard2_s1 guard2_s1 vss 1f
cw_guard2 guard2 vss 1f
cw_busy2 busy2 vss 1f
cw_ck ck vss 3f
cw_ckb ckb vss 3f
cw_m1 m1 vss 1f
cw_mb1 mb1 vss 1f
cw_mb1_stack mb1_stack vss 1f
cw_mf1 mf1 vss 1f
cw_s1 s1 vss 1f
cw_q1_stack q1_stack vss 1f
cw_q1 q1 vss 1f
cw_sf1 sf1 vss 1f
cw_m2 m2 vss 1f
cw_mb2 mb2 vss 1f
cw_mb2_stack mb2_stack vss 1f
cw_mf2 mf2 vss 1f
cw_s2 s2 vss 1f
cw_q2_stack q2_stack vss 1f
cw_q2 q2 vss 1f
cw_sf2 sf2 vss 1f
cw_m3 m3 vss 1f
cw_mb3 mb3 vss 1f
cw_mb3_stack mb3_stack vss 1f
cw_mf3 mf3 vss 1f
cw_s3 s3 vss 1f
cw_q3_stack q3_stack vss 1f
cw_q3 q3 vss 1f
cw_sf3 sf3 vss 1f
cw_m4 m4 vss 1f
cw_mb4 mb4 vss 1f
cw_mb4_stack mb4_stack vss 1f
cw_mf4 mf4 vss 1f
cw_s4 s4 vss 1f
cw_q4_stack q4_stack vss 1f
cw_q4 q4 vss 1f
cw_sf4 sf4 vss 1f
cw_m5 m5 vss 1f
cw_mb5 mb5 vss 1f
cw_mb5_stack mb5_stack vss 1f
cw_mf5 mf5 vss 1f
cw_s5 s5 vss 1f
cw_q5_stack q5_stack vss 1f
cw_q5 q5 vss 1f
cw_sf5 sf5 vss 1f
cw_q5b q5b vss 1f
cw_prech0 prech0 vss 1f
cw_prechb prechb vss 1f
cw_tie0 tie0 vss 1f
.ends
