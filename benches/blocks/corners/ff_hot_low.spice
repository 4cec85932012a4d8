* ff at 1.08 v and 70 c, passives typical, for block benches
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 70
.param vdd=1.08
.option seed=1
