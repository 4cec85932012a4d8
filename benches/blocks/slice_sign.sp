slice sign check at one lsb either side of transition 10
.include corner.spice
.include build/xschem/sampler.spice
.include build/xschem/preamp.spice
.include build/xschem/latch.spice
.include spice/slice.spice

.param fclk=200e6 per={1/fclk} tr=80p lsb=37.5m
.param tap10={0.10+10*0.01875} tap6={0.10+6*0.01875}

vdd vdd 0 {vdd}
vpd pd 0 0

* phases through the driver resistance, times of the 50% points after clk rises
vphi1 phi1_src 0 pulse({vdd} 0 {0.25n-tr/2} {tr} {tr} {2.77n-0.25n-tr} {per})
vphi1eb phi1eb_src 0 pulse(0 {vdd} {0.15n-tr/2} {tr} {tr} {2.77n-0.15n-tr} {per})
vphi2 phi2_src 0 pulse(0 {vdd} {0.40n-tr/2} {tr} {tr} {2.65n-0.40n-tr} {per})
vstb stb_src 0 pulse(0 {vdd} {1.10n-tr/2} {tr} {tr} {2.65n-1.10n-tr} {per})
rphi1 phi1_src phi1 100
rphi1eb phi1eb_src phi1eb 100
rphi2 phi2_src phi2 100
rstb stb_src stb 100

* input alternates between +1 and -1 lsb around the transition, changing in auto-zero
vinp inp_src 0 pulse({0.25+(tap10-tap6)/2+lsb/2} {0.25+(tap10-tap6)/2-lsb/2} {3.5n} 100p 100p {per-100p} {2*per})
vinn inn_src 0 pulse({0.25-(tap10-tap6)/2-lsb/2} {0.25-(tap10-tap6)/2+lsb/2} {3.5n} 100p 100p {per-100p} {2*per})
rinp inp_src vinp 50
rinn inn_src vinn 50
vrefp refp_src 0 {tap10}
vrefn refn_src 0 {tap6}
rrefp refp_src refp 300
rrefn refn_src refn 300

* bias current from a pmos mirror
ibref nbias 0 10u
xmbd nbias nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmbo ib nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1

xslice vdd 0 vinp vinn refp refn phi1 phi2 phi1eb stb ib pd t slice
xload t 0 cparasitic C=10f

.option method=gear reltol=1e-4
.save v(t) v(xslice.dp) v(xslice.dn) v(xslice.gp) v(xslice.gn) v(stb)
.control
tran 5p 20n
meas tran t1 find v(t) at=4.9n
meas tran t2 find v(t) at=9.9n
meas tran t3 find v(t) at=14.9n
meas tran t4 find v(t) at=19.9n
meas tran tvalid when v(t)=0.6 cross=1
meas tran dout_at_stb find v(xslice.dp,xslice.dn) at=1.06n
meas tran gate_at_stb find v(xslice.gp,xslice.gn) at=1.06n
meas tran dout_at_stb2 find v(xslice.dp,xslice.dn) at=6.06n
let expected = 1
echo "expected t: 1 0 1 0"
.endc
.end
