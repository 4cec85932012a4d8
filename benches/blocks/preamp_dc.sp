preamp operating point and gain in auto-zero
.include corner.spice
.include build/xschem/preamp.spice
.include build/xschem/latch.spice

vdd vdd 0 {vdd}
vpd pd 0 0
iib 0 ib 10u
xpreamp vdd 0 gp gn dp dn ib pd preamp

* unity feedback for dc, open for ac
lfp dp gp 1e9
lfn dn gn 1e9
cip gp inp 1
cin gn inn 1
vip inp 0 dc 0 ac 0.5
vin inn 0 dc 0 ac -0.5
* latch in reset and the wire as load
vstb stb 0 0
xlatch vdd 0 dp dn stb t latch
xload t 0 cparasitic C=10f
xwire_dp dp 0 cparasitic C=3f
xwire_dn dn 0 cparasitic C=3f
* outputs held at ac ground for the second run, which takes the miller part away
chold_p dp vdd 1a
chold_n dn vdd 1a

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
let cgate = imag(-i(vip))/(2*3.14159*frequency*0.5)
meas ac cgate_ff find cgate at=1e8
let cg_ff = cgate_ff*1e15
print cg_ff
alter chold_p 1n
alter chold_n 1n
ac dec 20 1k 100g
let cgate_held = imag(-i(vip))/(2*3.14159*frequency*0.5)
meas ac cheld_ff find cgate_held at=1e8
let cg_nomiller_ff = cheld_ff*1e15
print cg_nomiller_ff
.endc
.end
