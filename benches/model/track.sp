sampler tracking time constant in auto-zero, extracted slice
* as benches/blocks/sampler_track.sp, with the slice's own nets as the extraction names them
.param step=20m

vdd vdd 0 {vdd}
vpd pd 0 0
vphi1 phi1_src 0 {vdd}
vphi1eb phi1eb_src 0 0
vphi2 phi2_src 0 0
vstb stb_src 0 0
rphi1 phi1_src phi1 100
rphi1eb phi1eb_src phi1eb 100
rphi2 phi2_src phi2 100
rstb stb_src stb 100

* worst case for the nmos switches is the top of the input range
vinp inp_src 0 pulse({vrefp-step} {vrefp} 1n 10p 10p 10n 20n)
vinn inn_src 0 pulse({vrefn+step} {vrefn} 1n 10p 10p 10n 20n)
rinp inp_src vinp 50
rinn inn_src vinn 50
vref ref_src 0 {vcm}
rrefp ref_src refp 300
rrefn ref_src refn 300
iib 0 ib 10u

xslice vdd 0 vinp vinn refp refn phi1 phi2 phi1eb stb ib pd t slice
xload t 0 cparasitic C=10f

.option method=gear reltol=1e-4
.save v(xslice.xsampler_fp) v(xslice.xsampler_fn) v(xslice.gp) v(xslice.gn)
.control
set num_threads=1
tran 1p 4n
let vc = v(xslice.xsampler_fp) - v(xslice.gp) - v(xslice.xsampler_fn) + v(xslice.gn)
meas tran vc0 find vc at=0.99n
meas tran vc1 find vc at=3.9n
let vtarget = vc0 + 0.632*(vc1 - vc0)
meas tran t63 when vc=vtarget cross=1
let tau = t63 - 1.005n
echo "tau_s = $&tau"
let swing = vc1 - vc0
echo "swing_v = $&swing"
.endc
.end
