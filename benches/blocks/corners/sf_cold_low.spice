* sf at 1.08 v and 0 c, passives typical, for block benches
.lib cornerMOSlv.lib mos_sf
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 0
.param vdd=1.08
.option seed=1
