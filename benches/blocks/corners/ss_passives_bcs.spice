* ss mos with bcs passives at 1.08 v and 0 c, for block benches
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 0
.param vdd=1.08
.option seed=1
