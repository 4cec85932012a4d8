* ff at 1.32 v and 0 c, passives typical, for block benches
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 0
.param vdd=1.32
.option seed=1
