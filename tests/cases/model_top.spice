* filter core with few units
.subckt echolp_core vin vout v1 x1 x2 vss
xcload1 v1 vss cap_cmim w=36.5u l=36.5u
xcin_0 vin x1 cap_cmim w=7u l=7u
xcin_1 vin x1 cap_cmim w=7u l=7u
xcfb_0 vout x1 cap_cmim w=7u l=7u
xcfb_1 vout x1 cap_cmim w=7u l=7u
xccpl_0 v1 x2 cap_cmim w=7u l=7u
xccpl_1 v1 x2 cap_cmim w=7u l=7u
xc1_0 x1 v1 cap_cmim w=7u l=7u
xc1_1 x1 v1 cap_cmim w=7u l=7u
xc1_2 x1 v1 cap_cmim w=7u l=7u
XC2_0 x2 vout cap_cmim w=7u l=7u
xc2_1 x2 vout cap_cmim w=7u l=7u
xc2_2 x2 vout cap_cmim w=7u l=7u
xc2_3 x2 vout cap_cmim w=7u l=7u
xcdamp_0 x1 vout cap_cmim w=5u l=7u
rleak x1 vss 1g
.ends echolp_core
