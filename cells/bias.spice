.subckt bias iref pd ib1 ib2 vdd vss

* INPUT DIODES
xcin iref iref ng vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode gate one Vgs above ng
xmin ng ng vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; L 4u for matching and output resistance

* OTA1 SINK, TWO UNITS FOR 200 NA
xm1a s1 ng vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit of the input diode
xm1b s1 ng vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second unit, ratio 2
xc1a ib1 iref s1 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode keeps s1 at ng
xc1b ib1 iref s1 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, second unit

* OTA2 SINK, TWO UNITS FOR 200 NA
xm2a s2 ng vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit of the input diode
xm2b s2 ng vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second unit, ratio 2
xc2a ib2 iref s2 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode keeps s2 at ng
xc2b ib2 iref s2 vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, second unit

* POWER-DOWN
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xoffr iref pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; takes iref and grounds the cascode gates
xoffg ng pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; grounds the mirror gates
xoff1 ib1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parks OTA1 bias at vdd
xoff2 ib2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parks OTA2 bias at vdd

* WIRE LOAD ESTIMATES
cwng ng vss 2f
cwref iref vss 2f
cwib1 ib1 vss 5f
cwib2 ib2 vss 5f
.ends
