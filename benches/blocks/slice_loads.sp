load of one extracted slice on each shared line, for the lumped loads of benches/phases/nonoverlap.sp
.include corner.spice
.include build/extracted/slice.spice
.param vcm=0.25 tap=0.25
.csparam vdd_v={vdd}
vdd vdd 0 {vdd}
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
vrefp refp 0 {tap}
vrefn refn 0 {tap}
iib vdd ib 10u

* each line is swept alone, from VSS to VDD and back, with the others held at VSS
vphi1 phi1 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
vphi2 phi2 0 pwl(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0)
vphi1eb phi1eb 0 pwl(0 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0)
vstb stb 0 pwl(0 0 7n 0 7.1n {vdd} 8n {vdd} 8.1n 0)
vpd pd 0 pwl(0 0 9n 0 9.1n {vdd} 10n {vdd} 10.1n 0)

xslice vdd 0 vinp vinn refp refn phi1 phi2 phi1eb stb ib pd t slice
cload t 0 10f

.option method=gear reltol=1e-4
.save i(vphi1) i(vphi2) i(vphi1eb) i(vstb) i(vpd)
.control
tran 2p 11n
* charge drawn on each rise and returned on each fall, over the swing
meas tran q1r integ i(vphi1) from=1n to=1.9n
meas tran q1f integ i(vphi1) from=2n to=2.9n
meas tran q2r integ i(vphi2) from=3n to=3.9n
meas tran q2f integ i(vphi2) from=4n to=4.9n
meas tran q3r integ i(vphi1eb) from=5n to=5.9n
meas tran q3f integ i(vphi1eb) from=6n to=6.9n
meas tran q4r integ i(vstb) from=7n to=7.9n
meas tran q4f integ i(vstb) from=8n to=8.9n
meas tran q5r integ i(vpd) from=9n to=9.9n
meas tran q5f integ i(vpd) from=10n to=10.9n
let phi1_ff = (q1f - q1r)/2/vdd_v*1e15
let phi2_ff = (q2f - q2r)/2/vdd_v*1e15
let phi1eb_ff = (q3f - q3r)/2/vdd_v*1e15
let stb_ff = (q4f - q4r)/2/vdd_v*1e15
let pd_ff = (q5f - q5r)/2/vdd_v*1e15
echo "phi1_ff = $&phi1_ff"
echo "phi2_ff = $&phi2_ff"
echo "phi1eb_ff = $&phi1eb_ff"
echo "stb_ff = $&stb_ff"
echo "pd_ff = $&pd_ff"
.endc
.end
