* fully differential filter core with few units
.subckt echolp_fd_core vinp vinn voutp voutn v1p v1n x1p x1n x2p x2n vag vss
xc1p_0 x1p v1p cap_cmim w=7u l=7u
xc1p_1 x1p v1p cap_cmim w=7u l=7u
xc1p_2 x1p v1p cap_cmim w=7u l=7u
xc1n_0 x1n v1n cap_cmim w=7u l=7u
xc1n_1 x1n v1n cap_cmim w=7u l=7u
xc1n_2 x1n v1n cap_cmim w=7u l=7u
xcinp_0 cintp cinbp cap_cmim w=7u l=7u
xcinp_1 cintp cinbp cap_cmim w=7u l=7u
xcinn_0 cintn cinbn cap_cmim w=7u l=7u
xcinn_1 cintn cinbn cap_cmim w=7u l=7u
xcfbp_0 cfbtp cfbbp cap_cmim w=7u l=7u
xcfbp_1 cfbtp cfbbp cap_cmim w=7u l=7u
xcfbn_0 cfbtn cfbbn cap_cmim w=7u l=7u
xcfbn_1 cfbtn cfbbn cap_cmim w=7u l=7u
XCDAMPP_0 x1p voutp cap_cmim w=5u l=7u
xcdampn_0 x1n voutn cap_cmim w=5u l=7u
xccplp_0 cctp ccbp cap_cmim w=7u l=7u
xccplp_1 cctp ccbp cap_cmim w=7u l=7u
xccpln_0 cctn ccbn cap_cmim w=7u l=7u
xccpln_1 cctn ccbn cap_cmim w=7u l=7u
xc2p_0 x2p voutp cap_cmim w=7u l=7u
xc2p_1 x2p voutp cap_cmim w=7u l=7u
xc2p_2 x2p voutp cap_cmim w=7u l=7u
xc2p_3 x2p voutp cap_cmim w=7u l=7u
xc2n_0 x2n voutn cap_cmim w=7u l=7u
xc2n_1 x2n voutn cap_cmim w=7u l=7u
xc2n_2 x2n voutn cap_cmim w=7u l=7u
xc2n_3 x2n voutn cap_cmim w=7u l=7u
xsinag_join cinbp cinbn p1d p1db vdd vss tgate
cw_x1p x1p vss 2.1f
.ends echolp_fd_core
