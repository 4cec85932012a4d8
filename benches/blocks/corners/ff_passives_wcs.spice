* ff mos with wcs passives at 1.32 v and 70 c, for block benches
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 70
.param vdd=1.32
.option seed=1
