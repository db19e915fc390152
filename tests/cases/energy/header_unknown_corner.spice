* a corner that the kit's model file does not have
.lib cornerMOSlv.lib mos_xx
.option seed=1 reltol=1e-5 chgtol=1e-18
.temp 25
.param vdd=1.2
