preamp operating point and gain in auto-zero
.include corner.spice
.include build/xschem/preamp.spice

vdd vdd 0 {vdd}
vpd pd 0 0
iib 0 ib 10u
xpreamp vdd 0 gp gn dp dn ib pd preamp

* unity feedback for dc, open for ac
lfp dp gp 1
lfn dn gn 1
cip gp inp 1
cin gn inn 1
vip inp 0 dc 0 ac 0.5
vin inn 0 dc 0 ac -0.5
cdp dp 0 20f
cdn dn 0 20f

.control
op
let itail = -i(vdd)
let tailvds = v(xpreamp.tail)
let azlevel = v(dp)
let drop = {vdd} - v(dp)
let ibv = v(ib)
let copyv = v(xpreamp.copy)
print itail tailvds azlevel drop ibv copyv
ac dec 20 1k 100g
let gain = vm(dp,dn)
meas ac gain_dc find gain at=1k
let gain3 = gain_dc/sqrt(2)
meas ac f3db when gain=gain3
let tau_ns = 1e9/(2*3.14159*f3db)
print tau_ns
.endc
.end
