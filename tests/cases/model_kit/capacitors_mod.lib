* MIM CAPACITOR
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
C1 PLUS MINUS cmim_core l=l/1E-6 w=w/1E-6 scale=1
.ends cap_cmim
