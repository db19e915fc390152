* typ_1p20V_25C as signoff writes it, with the model file found on the kit's sourcepath
.lib cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-5 chgtol=1e-18
.temp 25
.param vdd=1.2
