latch decision time for 0.1 mV, both signs
.include corner.spice
.include build/xschem/latch.spice

.param vin=0.1m
vdd vdd 0 {vdd}
vhalf half 0 $&mid
* preamp output level and resistance, the sign flips each cycle
vinp inp_src 0 pulse({0.9-vin/2} {0.9+vin/2} 2.5n 50p 50p 4.95n 10n)
vinn inn_src 0 pulse({0.9+vin/2} {0.9-vin/2} 2.5n 50p 50p 4.95n 10n)
rinp inp_src inp 4k
rinn inn_src inn 4k
vstb stb_src 0 pulse(0 {vdd} 1.06n 80p 80p 1.47n 5n)
rstb stb_src stb 100

xlatch vdd 0 inp inn stb t latch
xload t 0 cparasitic C=10f

.option method=gear reltol=1e-4
.save v(t)
* strobe 50% points at 6.1 ns and 11.1 ns
.tran 2p 13n
.meas tran t_out_1 when v(t)='vdd/2' rise=1 from=5n
.meas tran t_out_0 when v(t)='vdd/2' fall=1 from=10n
.meas tran resolve_rise_ns param='t_out_1*1e9 - 6.1'
.meas tran resolve_fall_ns param='t_out_0*1e9 - 11.1'
.end
