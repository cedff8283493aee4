.subckt ota inp inn out ibias vdd vss

* BIAS
* Numbers in the comments are the tt operating point of xota in the ota_block bench.
* Junction areas follow the kit's finger rule (0.34 um end and 0.38 um inner diffusion).
xmpb ibias ibias vdd vdd sg13_lv_pmos w=1u l=4u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reference diode, 4 units of 50 nA, sits 0.37 V below vdd
xmpbn vbn ibias vdd vdd sg13_lv_pmos w=1u l=4u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 units for the tail reference, whose mismatch sets gm
xmnbn vbn vbn vss vss sg13_lv_nmos w=1u l=8u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail reference diode, 4 units of the tail
xmncp vcp vbn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit for the pMOS cascode bias
xmpcp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow diode leaves the fold sources 0.15 V of drain voltage
xmpcn vcn ibias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit for the nMOS cascode bias
xmncn vcn vcn vss vss sg13_lv_nmos w=0.3u l=32u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow diode leaves the mirror 0.17 V of drain voltage

* INPUT PAIR AND TAIL
xmin1 fold1 inp tail vss sg13_lv_nmos w=48u l=4u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u ; weak inversion, gm/ID 30 /V at 1.1 uA, 192 um2 for offset and flicker
xmin2 fold2 inn tail vss sg13_lv_nmos w=48u l=4u ng=2 as=16.32p ad=9.12p ps=97.36u pd=48.76u ; matched to xmin1, drain on the inner diffusion
xmtc tail vcn tailsrc vss sg13_lv_nmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; tail cascode against the drain-induced drift of the long tail
xmtail tailsrc vbn vss vss sg13_lv_nmos w=1u l=8u m=44 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 44 units for 2.2 uA, 11 times the reference

* FOLDED CASCODE
xmps1 fold1 ibias vdd vdd sg13_lv_pmos w=1u l=4u m=29 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fold source, 29 units for 1.43 uA, L 4u for early voltage
xmps2 fold2 ibias vdd vdd sg13_lv_pmos w=1u l=4u m=29 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fold source, matched to xmps1
xmpc1 mir vcp fold1 vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; short pMOS cascode keeps the fold poles high
xmpc2 out vcp fold2 vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matched to xmpc1, 0.32 uA
xmnm1 mir mir vss vss sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; plain diode, a cascode above it falls into triode at ff_hot
xmnm2 nsrc mir vss vss sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 6 um2 keeps the mirror pole clear of the follower crossover
xmnc out vcn nsrc vss sg13_lv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; L 8u for output resistance, the gain limit in this kit

* SLEW CLAMPS
* A collapsing fold node draws the excess tail current from the clamp instead of from the other side, so the
* output slews at the full fold current. The supply gate on ibias turns the clamps off in power-down.
xmcs clamp ibias vdd vdd sg13_lv_pmos w=1u l=4u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clamp supply, 16 units
xmcl1 clamp vcp fold1 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gate 0.34 V below the source in normal operation
xmcl2 clamp vcp fold2 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xmcl1

.ends
