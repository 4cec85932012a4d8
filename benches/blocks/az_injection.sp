auto-zero charge injection under mismatch at the fast corner
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=1.32 fclk=200e6
.include build/xschem/sampler.spice
.include build/xschem/preamp.spice
.include build/xschem/latch.spice
.include spice/slice.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* phases through the driver resistance, 50% points after clk rises at t = 0, k x period
.param tr=80p
vphi1 phi1_src 0 pulse({vdd} 0 {0.25n-tr/2} {tr} {tr} {0.5/fclk+0.27n-0.25n-tr} {1/fclk})
vphi1eb phi1eb_src 0 pulse(0 {vdd} {0.15n-tr/2} {tr} {tr} {0.5/fclk+0.27n-0.15n-tr} {1/fclk})
vphi2 phi2_src 0 pulse(0 {vdd} {0.40n-tr/2} {tr} {tr} {0.5/fclk+0.15n-0.40n-tr} {1/fclk})
vstb stb_src 0 0
rphi1 phi1_src phi1 100
rphi1eb phi1eb_src phi1eb 100
rphi2 phi2_src phi2 100
rstb stb_src stb 100

* input equal to the reference, so the gates should not move between auto-zero and compare
vcommon common 0 0.25
rinp common vinp 50
rinn common vinn 50
rtap common tap 300

* 10 ua from a pmos mirror
ibref nbias 0 10u
xmbd nbias nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmbo ib nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1

xslice vdd 0 vinp vinn tap tap phi1 phi2 phi1eb stb ib pd t slice
xload t 0 cparasitic C=10f

.option method=gear reltol=1e-4
.save v(xslice.gp) v(xslice.gn)
.control
setseed 1
reset
let nsamples = 30
* a sample whose measure fails keeps the marker
let steps = vector(nsamples)*0 + 999
let k = 0
while k < nsamples
  tran 10p 6.1n
  let gate = v(xslice.gp) - v(xslice.gn)
  meas tran gate_tracking find gate at=5.05n
  meas tran gate_compare find gate at=6.05n
  let steps[k] = 1000*(gate_compare - gate_tracking)
  let k = k + 1
  if k < nsamples
    setseed $&k
    mc_source
  end
end
print steps
if vecmax(steps) > 900
  echo "error: a gate measure failed"
  quit 1
end
let mean = mean(steps)
let sigma = sqrt(mean((steps - mean)^2))
print mean sigma
.endc
.end
