* slow corner for block benches
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=1.08
.option seed=1
