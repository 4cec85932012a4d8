latch offset under mismatch, input ramp over slice-timed strobes
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include build/xschem/latch.spice

vdd vdd 0 {vdd}
* preamp output level and resistance, strobe timed as in the slice
vcm cm 0 0.9
vramp ramp 0 pwl(0 -10m 200n 10m)
einp inp_src cm ramp 0 0.5
einn inn_src cm ramp 0 -0.5
rinp inp_src inp 4k
rinn inn_src inn 4k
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
let offsets = vector(10)
let k = 0
let nsamples = 10
while k < nsamples
  tran 10p 200n
  meas tran t_up when v(t)=0.6 rise=1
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
let mean = mean(offsets)
let sigma = sqrt(mean((offsets - mean)^2))
print mean sigma
.endc
.end
