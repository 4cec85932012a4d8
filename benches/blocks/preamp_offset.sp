preamp input offset under mismatch at the fast corner, open loop
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=1.32
.include build/xschem/preamp.spice
.include build/xschem/latch.spice

vdd vdd 0 {vdd}
vpd pd 0 0
iib 0 ib 10u

* gates about the auto-zero level at the fast corner
vcm cm 0 0.95
vdiff diff 0 0
egp gp cm diff 0 0.5
egn gn cm diff 0 -0.5
xpreamp vdd 0 gp gn dp dn ib pd preamp
vstb stb 0 0
xlatch vdd 0 dp dn stb t latch

.control
setseed 1
reset
let nsamples = 30
* a sample whose measure fails keeps the marker
let offsets = vector(nsamples)*0 + 999
let k = 0
while k < nsamples
  dc vdiff -40m 40m 0.1m
  let out = v(dp) - v(dn)
  meas dc zero when out=0
  let offsets[k] = 1000*zero
  let k = k + 1
  if k < nsamples
    setseed $&k
    mc_source
  end
end
print offsets
if vecmax(offsets) > 900
  echo "error: an output did not cross zero inside the sweep"
  quit 1
end
let mean = mean(offsets)
let sigma = sqrt(mean((offsets - mean)^2))
print mean sigma
.endc
.end
