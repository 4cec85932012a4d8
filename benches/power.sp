flash4 power at 200 MS/s, sine near Nyquist
.include spice/slice.spice
.include spice/core.spice
.include build/encoder/encoder.spice
.include spice/flash4.spice
.include benches/fixture/pins.spice
.include benches/fixture/outputs.spice

.param fin={0.47*fclk} swing={0.95*(vrefp-vrefn)/2}
.csparam tstart={4/fclk}
.csparam tstop={20/fclk}

vinp_src vinp_drive 0 sin({vcm} {swing} {fin})
vinn_src vinn_drive 0 sin({vcm} {-swing} {fin})
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50
vpd_in pd_in 0 0

xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd d3 d2 d1 d0 flash4

.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) v(ibias) i(vdd) i(vrefp_src) i(vrefn_src) i(vsense_ibias)
tran 100p $&tstop
let p_vdd = -v(vdd)*i(vdd)
let p_refp = -v(vrefp)*i(vrefp_src)
let p_refn = -v(vrefn)*i(vrefn_src)
let p_ibias = -v(ibias)*i(vsense_ibias)
let p_all = p_vdd + p_refp + p_refn + p_ibias
meas tran p_mean avg p_all from=$&tstart to=$&tstop
meas tran p_vdd_mean avg p_vdd from=$&tstart to=$&tstop
meas tran p_ref_mean avg p_refp from=$&tstart to=$&tstop
let power_mw = p_mean*1e3
let vdd_mw = p_vdd_mean*1e3
let refp_mw = p_ref_mean*1e3
echo "power_mw = $&power_mw"
echo "vdd_power_mw = $&vdd_mw"
echo "vrefp_power_mw = $&refp_mw"
.endc
.end
