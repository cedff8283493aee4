.subckt bias iref pd ib1 ib2 vdd vss

* INPUT DIODES, TWO UNITS OF 50 NA
xcina iref iref ng vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode gate one Vgs above ng
xcinb iref iref ng vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second unit
xmina ng ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 x 8 um units, four times the area of the OTA units, for matching
xminb ng ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second unit

* OTA1 settles the larger load with the smaller feedback factor, so it takes 250 nA and OTA2 150 nA.

* OTA1 SINK, 5 UNITS FOR 250 NA
xm1a s1 ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit of the input diode
xm1b s1 ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; further unit
xm1c s1 ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; further unit
xm1d s1 ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; further unit
xm1e s1 ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; further unit
xc1a ib1 iref s1 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode keeps s1 at ng
xc1b ib1 iref s1 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, further unit
xc1c ib1 iref s1 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, further unit
xc1d ib1 iref s1 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, further unit
xc1e ib1 iref s1 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, further unit

* OTA2 SINK, 3 UNITS FOR 150 NA
xm2a s2 ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit of the input diode
xm2b s2 ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; further unit
xm2c s2 ng vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; further unit
xc2a ib2 iref s2 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode keeps s2 at ng
xc2b ib2 iref s2 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, further unit
xc2c ib2 iref s2 vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, further unit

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
