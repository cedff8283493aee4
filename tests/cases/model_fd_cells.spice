* cells of a small fully differential filter
.subckt clkgen clk p1 vdd vss
xdelay_c delay vss cap_cmim w=4.2u l=4.2u
.ends
.subckt cmfb outp outn cmc crep vag ch chb sh shb pre vdd vss
xcsp_0 cmc outp cap_cmim w=7u l=7u ; sense
xcsp_1 cmc outp cap_cmim w=7u l=7u
xcsn_0 cmc outn cap_cmim w=7u l=7u
xcsn_1 cmc outn cap_cmim w=7u l=7u
xcrp rtp rbp cap_cmim w=7u l=7u
xcrn rtn rbn cap_cmim w=7u l=7u
cwcmc cmc vss 3f
.ends
.subckt tgate a b en enb vdd vss
.ends
