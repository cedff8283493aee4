* ss_cold
.lib model_kit/cornerCAP.lib cap_wcs
.temp 0
.param vdd=1.08
