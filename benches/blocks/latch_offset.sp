latch offset under mismatch at the fast corner, input ramp over slice-timed strobes
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=1.32
.include build/xschem/latch.spice

vdd vdd 0 {vdd}
* preamp output level and resistance at the fast corner, strobe timed as in the slice
vcm cm 0 1.0
vramp ramp 0 pwl(0 -30m 200n 30m)
einp inp_src cm ramp 0 0.5
einn inn_src cm ramp 0 -0.5
rinp inp_src inp 6k
rinn inn_src inn 6k
vstb stb_src 0 pulse(0 {vdd} 1.06n 80p 80p 1.47n 5n)
rstb stb_src stb 100

xlatch vdd 0 inp inn stb t latch
xload t 0 cparasitic C=10f

.option method=gear reltol=1e-4
.save v(t) v(ramp)
.control
* seeds set here so that each re-sourced circuit draws its own mismatch
setseed 1
reset
let nsamples = 30
* a sample whose measure fails keeps the marker
let offsets = vector(nsamples)*0 + 999
let k = 0
while k < nsamples
  tran 10p 200n
* t settles from its power-up state within the first period, so the search for a rise starts after it
  meas tran t_up when v(t)=0.66 rise=1 td=3n
  let s_up = floor((t_up - 1.06n)/5n)*5n + 1.1n
  meas tran v_up find v(ramp) at=s_up
  let offsets[k] = 1000*v_up
  let k = k + 1
  if k < nsamples
    setseed $&k
    mc_source
  end
end
print offsets
if vecmax(offsets) > 900
  echo "error: a latch decision was not found inside the ramp"
  quit 1
end
let mean = mean(offsets)
let sigma = sqrt(mean((offsets - mean)^2))
print mean sigma
.endc
.end
