comparator noise in its compare state, extracted slice, estimate from .noise
* phases held static with the preamp amplifying and the latch in reset
.option sparse

.param rtap=220
.csparam noise_from={fclk/2}

vdd vdd 0 {vdd}
vpd pd 0 0
vphi1 phi1_src 0 0
* open auto-zero switches would leave the preamp gates at a leakage level far from auto-zero, so PHI1EB
* is set 50 mV below the auto-zero level found with the switches half on: the switches are then about
* 1e8 ohm, which holds the gates at dc and puts their own noise far below fclk/2, where the integration
* starts, because auto-zero cancels what is slower
vphi1eb phi1eb_src 0 {vdd/2}
vphi2 phi2_src 0 {vdd}
vstb stb_src 0 0
rphi1 phi1_src phi1 100
rphi1eb phi1eb_src phi1eb 100
rphi2 phi2_src phi2 100
rstb stb_src stb 100

vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src vinp 50
rinn inn_src vinn 50

* middle tap of the ladder: 882 ohm seen from its centre is about 220 ohm
vrefp refp_src 0 dc {vcm} ac 1
vrefn refn_src 0 dc {vcm}
rrefp refp_src refp {rtap}
rrefn refn_src refn {rtap}
iib 0 ib 10u

xslice vdd 0 vinp vinn refp refn phi1 phi2 phi1eb stb ib pd t slice
xload t 0 cparasitic C=10f

.control
set num_threads=1
op
let bias = v(xslice.dp) - 0.05
alter vphi1eb dc = $&bias
op
let gp = v(xslice.gp)
let dp = v(xslice.dp)
echo "gate_v = $&gp"
echo "output_v = $&dp"
ac lin 1 1meg 1meg
let gain_ac = abs(v(xslice.dp) - v(xslice.dn))
echo "gain = $&gain_ac"
set gain_value = "$&gain_ac"
noise v(xslice.dp, xslice.dn) vrefp dec 20 $&noise_from 100g
* the integrated noise is the current plot after the spectra
let input_noise = onoise_total/$gain_value
echo "output_noise_v = $&onoise_total"
echo "noise_v = $&input_noise"
.endc
.end
