.subckt ota_fd inp inn outp outn cmc crep ibias vdd vss

* BIAS
* Junction areas follow the kit's finger rule (0.34 um end and 0.38 um inner diffusion).
xmpb ibias ibias vdd vdd sg13_lv_pmos w=1u l=4u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reference diode, 4 units of 50 nA
xmpbn vbn ibias vdd vdd sg13_lv_pmos w=1u l=4u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 units for the tail reference, whose mismatch sets gm
xmnbn vbn vbn vss vss sg13_lv_nmos w=1u l=8u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail reference diode, 4 units of the tail
xmncp vcp vbn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit for the pMOS cascode bias
xmpcp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=14u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long narrow diode leaves the fold sources about 0.17 V of drain voltage
xmpcn vcn ibias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit for the nMOS cascode bias
xmncn vcn vcn vss vss sg13_lv_nmos w=0.3u l=26u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow diode leaves the sinks about 0.16 V of drain voltage, shared with the tail cascode

* SINK REPLICA
* A seventh of one output branch. Four fold units less three tail units leave one unit (50 nA) for the sink
* replica, and each unit sits at the drain voltage of the device it copies. The output branch is the small
* difference of fold and half tail, and both drift with drain voltage by a few percent across the corners, so
* a fixed 50 nA replica put crep up to 11.5 mV away from the gate voltage that the sinks need.
xmpr rfold ibias vdd vdd sg13_lv_pmos w=1u l=4u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 fold units, 200 nA
xmprc crep vcp rfold vdd sg13_lv_pmos w=1.7u l=1u as=0.578p ad=0.578p ps=4.08u pd=4.08u ; a seventh of the fold cascode, holds rfold at the fold voltage
xmntc rfold vcn rtail vss sg13_lv_nmos w=9u l=4u as=3.06p ad=3.06p ps=18.68u pd=18.68u ; wider than its share, because the narrow-width threshold rise would put rtail below tailsrc
xmnt rtail vbn vss vss sg13_lv_nmos w=1u l=8u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 tail units, 150 nA
xmnrc crep vcn rsrc vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; works in triode, which gives xmnr about the sink drain voltage
xmnr rsrc crep vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one sink unit, diode-connected through its cascode

* INPUT PAIR AND TAIL
xmin1 fold1 inp tail vss sg13_lv_nmos w=48u l=4u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u ; weak inversion, gm/ID 30 /V at 1.1 uA, 192 um2 for offset and flicker
xmin2 fold2 inn tail vss sg13_lv_nmos w=48u l=4u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u ; matched to xmin1, drain on the inner diffusion
xmtc tail vcn tailsrc vss sg13_lv_nmos w=48u l=4u as=16.32p ad=16.32p ps=96.68u pd=96.68u ; tail cascode, wide so the tail keeps 60 mV of margin at ff_hot
xmtail tailsrc vbn vss vss sg13_lv_nmos w=1u l=8u m=44 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 44 units for 2.2 uA, 11 times the reference

* FOLDED CASCODE
xmps1 fold1 ibias vdd vdd sg13_lv_pmos w=1u l=4u m=29 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fold source, 29 units for 1.45 uA, L 4u for early voltage
xmps2 fold2 ibias vdd vdd sg13_lv_pmos w=1u l=4u m=29 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmps1
xmpc1 outn vcp fold1 vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; short pMOS cascode keeps the fold poles high
xmpc2 outp vcp fold2 vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matched to xmpc1

* OUTPUT SINKS
* The bottom gates are the common-mode control input, so cmc sets both output branches at once.
xmnc1 outn vcn nsrc1 vss sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; single wide device, its low threshold leaves the sink 0.16 V of drain voltage
xmns1 nsrc1 cmc vss vss sg13_lv_nmos w=0.3u l=4u m=7 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 7 replica units for 0.35 uA, the two sinks put 86 fF of gate on cmc
xmnc2 outp vcn nsrc2 vss sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matched to xmnc1
xmns2 nsrc2 cmc vss vss sg13_lv_nmos w=0.3u l=4u m=7 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matched to xmns1

* SLEW CLAMPS
* A collapsing fold node draws the excess tail current from the clamp instead of from the other side, so
* i(outp) - i(outn) reaches the fold current. The gates sit on ibias, 0.1 to 0.3 V below the fold nodes. With
* the gates on vcp, as in ota, the collapsing node and the tail followed it down to 0.3 V at ss_hot, and the
* other input device took back 0.36 uA.
xmcs clamp ibias vdd vdd sg13_lv_pmos w=1u l=4u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clamp supply, 24 units against a deficit of 15 to 17
xmcl1 clamp ibias fold1 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; off in normal operation
xmcl2 clamp ibias fold2 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xmcl1

.ends
