capacitance at the preamp gate node in the compare phase
.include corner.spice
.include build/xschem/sampler.spice

vdd vdd 0 {vdd}
* compare phase: input switches open, ladder switches closed, auto-zero switches open
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
vphi1eb phi1eb 0 {vdd}
vinp vinp 0 0.25
vinn vinn 0 0.25
vrefp refp 0 0.25
vrefn refn 0 0.25
* gate and drain at the auto-zero level
vgp gp 0 dc {vdd-0.35} ac 1
vgn gn 0 {vdd-0.35}
vdp dp 0 {vdd-0.35}
vdn dn 0 {vdd-0.35}
xsampler vdd 0 vinp vinn refp refn phi1 phi2 phi1eb gp gn dp dn sampler

* the input capacitor alone, far plate grounded
vlone lone 0 dc {vdd-0.35} ac 1
xcin lone 0 cap_cmim w=7.0e-6 l=7.0e-6 m=1

.control
ac dec 10 10meg 1g
let cgate = imag(-i(vgp))/(2*pi*frequency)
let clone = imag(-i(vlone))/(2*pi*frequency)
meas ac cgate_f find cgate at=1e8
meas ac cin_f find clone at=1e8
let cgate_ff = cgate_f*1e15
let cin_ff = cin_f*1e15
let cswitch_ff = cgate_ff - cin_ff
print cgate_ff cin_ff cswitch_ff
.endc
.end
