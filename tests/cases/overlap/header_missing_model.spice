* typ_1p20V_25C with a model library that the kit does not have
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv_missing.lib mos_tt
.option seed=1 reltol=1e-5 chgtol=1e-18
.temp 25
.param vdd=1.2
