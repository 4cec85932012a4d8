auto-zero loop gain of the comparator slice
* the slice's cells wired as in spice/slice.spice, with DP and DN broken at the auto-zero switches
* the loop cannot be opened inside the extracted slice, so this bench stays on the schematic cells

vdd vdd 0 {vdd}
vpd pd 0 0

* auto-zero state through the driver resistance
vphi1 phi1_src 0 {vdd}
vphi1eb phi1eb_src 0 0
vphi2 phi2_src 0 0
vstb stb_src 0 0
rphi1 phi1_src phi1 100
rphi1eb phi1eb_src phi1eb 100
rphi2 phi2_src phi2 100
rstb stb_src stb 100

vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src vinp 50
rinn inn_src vinn 50
vref ref_src 0 {(vrefp+vrefn)/2}
rrefp ref_src refp 300
rrefn ref_src refn 300

* 10 ua from a pmos mirror
ibref nbias 0 10u
xmbd nbias nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmbo ib nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1

xsampler vdd 0 vinp vinn refp refn phi1 phi2 phi1eb gp gn dp_sw dn_sw sampler
xpreamp vdd 0 gp gn dp dn ib pd preamp
xlatch vdd 0 dp dn stb t latch
xwire_gp gp 0 cparasitic C=2f
xwire_gn gn 0 cparasitic C=2f
xwire_dp dp 0 cparasitic C=3f
xwire_dn dn 0 cparasitic C=3f
xload t 0 cparasitic C=10f

* loop break, voltage and current injection in antiphase for the differential loop
vbreakp dp_sw dp dc 0 ac 1
vbreakn dn_sw dn dc 0 ac 1 180
ibreakp 0 dp_sw dc 0 ac 0
ibreakn 0 dn_sw dc 0 ac 0 180

.control
op
let az_level = (v(gp) + v(gn))/2
echo "az_level_v = $&az_level"

ac dec 40 1meg 200g
let tv = -v(dp)/v(dp_sw)

alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 40 1meg 200g
let ti = ac2.i(vbreakp)/(1 - ac2.i(vbreakp))

* double injection (middlebrook)
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)
meas ac loop_gain_dc find tmag at=1meg
meas ac f_unity when tmag=1 fall=1
meas ac phase_unity find tphase at=f_unity
let pm = 180 + phase_unity
echo "loop_gain_dc = $&loop_gain_dc"
let f_unity_ghz = f_unity/1e9
echo "unity_gain_ghz = $&f_unity_ghz"
echo "phase_margin_deg = $&pm"
.endc
.end
