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

* DELAYS
* The late phases and the non-overlap gaps come from a current-starved pull-up (two pMOS of 10 um length in
* series) charging a MIM capacitor to vss, read by an inverter of long L. The capacitors are linear: with pMOS
* gate capacitors, whose capacitance steps as the gate passes the threshold, ngspice stopped with "timestep
* too small" in the quiet ramp of guard2 under reltol=1e-3 (doc/failures.md). The sizes give the gaps and
* late delays of the gate capacitors within 5% at tt.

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
xdelay1_sw delay1_s1 early1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch at the rail, minimum so its channel charge is negligible
xdelay1_p1 delay1_s2 vss delay1_s1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; late delay current, always on
xdelay1_p2 delay1 vss delay1_s2 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; late delay current, always on
xdelay1_n delay1 early1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; resets fast
xdelay1_c delay1 vss cap_cmim w=4.2u l=4.2u ; late delay cap, about 27 fF MIM, linear, see the delay notes
xlate1_n late1 delay1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L restore
xlate1_p late1 delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L restore
xlate1b_n late1b late1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xlate1b_p late1b late1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp1d_n p1d late1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xp1d_p p1d late1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xp1db_n p1db late1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xp1db_p p1db late1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xguard1_sw guard1_s1 p1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch at the rail, minimum so its channel charge is negligible
xguard1_p1 guard1_s2 vss guard1_s1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gap delay current, always on
xguard1_p2 guard1 vss guard1_s2 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gap delay current, always on
xguard1_n guard1 p1d vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; resets fast
xguard1_c guard1 vss cap_cmim w=3.4u l=3.4u ; gap delay cap, about 17 fF MIM, linear, see the delay notes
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
xdelay2_sw delay2_s1 early2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch at the rail, minimum so its channel charge is negligible
xdelay2_p1 delay2_s2 vss delay2_s1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; late delay current, always on
xdelay2_p2 delay2 vss delay2_s2 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; late delay current, always on
xdelay2_n delay2 early2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; resets fast
xdelay2_c delay2 vss cap_cmim w=4.2u l=4.2u ; late delay cap, about 27 fF MIM, linear, see the delay notes
xlate2_n late2 delay2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L restore
xlate2_p late2 delay2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L restore
xlate2b_n late2b late2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xlate2b_p late2b late2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xp2d_n p2d late2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xp2d_p p2d late2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xp2db_n p2db late2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xp2db_p p2db late2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xguard2_sw guard2_s1 p2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch at the rail, minimum so its channel charge is negligible
xguard2_p1 guard2_s2 vss guard2_s1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gap delay current, always on
xguard2_p2 guard2 vss guard2_s2 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; gap delay current, always on
xguard2_n guard2 p2d vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; resets fast
xguard2_c guard2 vss cap_cmim w=3.4u l=3.4u ; gap delay cap, about 17 fF MIM, linear, see the delay notes
xbusy2_n busy2 guard2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L restore
xbusy2_p busy2 guard2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L restore
xclear2_n clear2 busy2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xclear2_p clear2 busy2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* RESET COUNTER
* Four master-slave stages count the p1 pulses after the release. Each master is open while p1 is high and
* each slave while p2d is high; p1 rises only after p2d has fallen and its guard delay has run, and p2 (and
* with it p2d) only after p1d has fallen and its guard has run, so no master and slave are ever open
* together, and the non-overlap gap of the phases is the hold margin of every stage, whatever the edge
* rates. A slave takes its new state at a p2d rise. Three output latches pass stages 1, 2 and 4 on to prech,
* tie and rst in a window from a p2d fall to the rise of clear2, which starts the next p1, so those open 1.3,
* 2.3 and 4.3 periods after pd falls, in the gap before a p1. The window ends half a period before the next
* slave can move.
* Every latch takes its input through a transmission gate onto a storage node with 100 fF of its own and
* drives the next stage through two inverters; there is no feedback, so a latch has one state for each
* stored charge and no second stable state that the simulator can land in. Latches that regenerated (a
* feedback gate from two inverters) were seen to flip shut, with every gate on them off, in one accepted time
* step under reltol=1e-3, in this block at ff_hot and in the whole filter at ss_cold (doc/failures.md). A
* stored state of 110 to 130 fC stands far above any charge that the phase lines couple in and above
* ngspice's default charge tolerance of 10 fC, with which latches of 10 fF lost their state. Leakage moves it
* between refreshes: every latch is rewritten each period (stage 1 from vdd, the others from the stage
* before), and an output latch, which holds longest, drifts by 115 mV at ff_hot and 3 mV at tt in a period
* (hold_mv of clkgen_block, schematic), against a reading inverter that switches near vdd/2. The counter
* therefore needs the clock to run while pd is low, as the filter does. A minimum gate and buffer charge the
* 100 fF in under 20 ns, against a window of 60 ns or more. No node of the counter is left between two
* devices that are both off in power-down: the clear is an nMOS on each storage node rather than a NAND, whose
* stack node floated in power-down and stopped the operating point of a mismatch sample. The clear takes
* every latch to 0, the state that it already holds at the release (masters shut as p1 parks low, slaves
* open as p2d parks high, output latches shut), so nothing moves when pd falls. The counter has no clock
* buffer of its own: its gates hang on the phase lines (four minimum gates on each of p1, p1b and p2db, six
* on p2d, a few fF beside their 100 fF loads), and once the count is full its latches only take the same
* state again each period.

* OUTPUT WINDOW
xwin_pa win_stack p2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum stack of two
xwin_pb win clear2 win_stack vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum stack of two
xwin_na win p2d vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xwin_nb win clear2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xwinb_n winb win vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, drives six gates
xwinb_p winb win vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* STAGE 1
xm1_in_n m1 p1 vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open while p1 is high
xm1_in_p m1 p1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xcm1 m1 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xm1_pd m1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xm1x_n m1x m1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm1x_p m1x m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xa1_n a1 m1x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xa1_p a1 m1x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer
xs1_in_n s1 p2d a1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open while p2d is high
xs1_in_p s1 p2db a1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xcs1 s1 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xs1_pd s1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xs1x_n s1x s1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs1x_p s1x s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq1_n q1 s1x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xq1_p q1 s1x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer

* STAGE 2
xm2_in_n m2 p1 q1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open while p1 is high
xm2_in_p m2 p1b q1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xcm2 m2 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xm2_pd m2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xm2x_n m2x m2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm2x_p m2x m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xa2_n a2 m2x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xa2_p a2 m2x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer
xs2_in_n s2 p2d a2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open while p2d is high
xs2_in_p s2 p2db a2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xcs2 s2 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xs2_pd s2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xs2x_n s2x s2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs2x_p s2x s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq2_n q2 s2x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xq2_p q2 s2x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer

* STAGE 3
xm3_in_n m3 p1 q2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open while p1 is high
xm3_in_p m3 p1b q2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xcm3 m3 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xm3_pd m3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xm3x_n m3x m3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm3x_p m3x m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xa3_n a3 m3x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xa3_p a3 m3x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer
xs3_in_n s3 p2d a3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open while p2d is high
xs3_in_p s3 p2db a3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xcs3 s3 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xs3_pd s3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xs3x_n s3x s3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs3x_p s3x s3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq3_n q3 s3x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xq3_p q3 s3x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer

* STAGE 4
xm4_in_n m4 p1 q3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open while p1 is high
xm4_in_p m4 p1b q3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xcm4 m4 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xm4_pd m4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xm4x_n m4x m4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xm4x_p m4x m4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xa4_n a4 m4x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xa4_p a4 m4x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer
xs4_in_n s4 p2d a4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open while p2d is high
xs4_in_p s4 p2db a4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xcs4 s4 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xs4_pd s4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xs4x_n s4x s4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xs4x_p s4x s4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xq4_n q4 s4x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xq4_p q4 s4x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer

* OUTPUT LATCHES
xo1_in_n o1 win q1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open in the window
xo1_in_p o1 winb q1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xco1 o1 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xo1_pd o1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xo1x_n o1x o1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xo1x_p o1x o1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrel1_n rel1 o1x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xrel1_p rel1 o1x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer

xo2_in_n o2 win q2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open in the window
xo2_in_p o2 winb q2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xco2 o2 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xo2_pd o2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xo2x_n o2x o2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xo2x_p o2x o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrel2_n rel2 o2x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xrel2_p rel2 o2x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer

xo4_in_n o4 win q4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, open in the window
xo4_in_p o4 winb q4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xco4 o4 vss cap_cmim w=8.2u l=8.2u ; 100 fF storage, see the counter notes
xo4_pd o4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, clears the latch in power-down
xo4x_n o4x o4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xo4x_p o4x o4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrel4_n rel4 o4x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum output buffer
xrel4_p rel4 o4x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum output buffer

* RESET OUTPUTS
xrst_n rst rel4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xrst_p rst rel4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xrel4b_n rel4b rel4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xrel4b_p rel4b rel4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xrstb_n rstb rel4b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xrstb_p rstb rel4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge

* START-UP OUTPUTS
* The fully differential filter precharges its common-mode control nodes until the first count leaves its
* output latch (1.3 periods) and ties its outputs to vag until the second (2.3 periods), so both are released
* at least a period before the reset opens.
xprech0_n prech0 rel1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, keeps the output latch light
xprech0_p prech0 rel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xprechb_n prechb prech0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xprechb_p prechb prech0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xprech_n prech prechb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge
xprech_p prech prechb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; edge
xtie0_n tie0 rel2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, keeps the output latch light
xtie0_p tie0 rel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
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
cw_delay1_s2 delay1_s2 vss 1f
cw_delay1 delay1 vss 1f
cw_late1 late1 vss 1f
cw_late1b late1b vss 1f
cw_guard1_s1 guard1_s1 vss 1f
cw_guard1_s2 guard1_s2 vss 1f
cw_guard1 guard1 vss 1f
cw_busy1 busy1 vss 1f
cw_clear1 clear1 vss 1f
cw_p2n p2n vss 1f
cw_p2n_stack p2n_stack vss 1f
cw_early2 early2 vss 1f
cw_delay2_s1 delay2_s1 vss 1f
cw_delay2_s2 delay2_s2 vss 1f
cw_delay2 delay2 vss 1f
cw_late2 late2 vss 1f
cw_late2b late2b vss 1f
cw_guard2_s1 guard2_s1 vss 1f
cw_guard2_s2 guard2_s2 vss 1f
cw_guard2 guard2 vss 1f
cw_busy2 busy2 vss 1f
cw_win_stack win_stack vss 1f
cw_win win vss 1f
cw_winb winb vss 1f
cw_m1 m1 vss 1f
cw_m1x m1x vss 1f
cw_m2 m2 vss 1f
cw_m2x m2x vss 1f
cw_m3 m3 vss 1f
cw_m3x m3x vss 1f
cw_m4 m4 vss 1f
cw_m4x m4x vss 1f
cw_s1 s1 vss 1f
cw_s1x s1x vss 1f
cw_s2 s2 vss 1f
cw_s2x s2x vss 1f
cw_s3 s3 vss 1f
cw_s3x s3x vss 1f
cw_s4 s4 vss 1f
cw_s4x s4x vss 1f
cw_o1 o1 vss 1f
cw_o1x o1x vss 1f
cw_o2 o2 vss 1f
cw_o2x o2x vss 1f
cw_o4 o4 vss 1f
cw_o4x o4x vss 1f
cw_a1 a1 vss 1f
cw_a2 a2 vss 1f
cw_a3 a3 vss 1f
cw_a4 a4 vss 1f
cw_q1 q1 vss 1f
cw_q2 q2 vss 1f
cw_q3 q3 vss 1f
cw_q4 q4 vss 1f
cw_rel1 rel1 vss 1f
cw_rel2 rel2 vss 1f
cw_rel4 rel4 vss 1f
cw_rel4b rel4b vss 1f
cw_prech0 prech0 vss 1f
cw_prechb prechb vss 1f
cw_tie0 tie0 vss 1f
.ends
