* fast corner for block benches
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=1.32
.option seed=1
