flash4 coherent sine near Nyquist, 128 samples
.include spice/slice.spice
.include spice/core.spice
.include build/encoder/encoder.spice
.include spice/flash4.spice
.include benches/fixture/pins.spice
.include benches/fixture/outputs.spice

* bin 61 of 128 at -0.5 dBFS; the first sample is taken at the second rising edge
.param samples=128 bin=61
.param amplitude={(vrefp-vrefn)*10**(-0.5/20)}
.param fsig={bin/samples*fclk}
.csparam tstop={(samples+3)/fclk}
.param rsource=50
vinp_src vinp_drive 0 sin({vcm} {amplitude/2} {fsig} {1/fclk})
vinn_src vinn_drive 0 sin({vcm} {-amplitude/2} {fsig} {1/fclk})
rinp vinp_drive vinp {rsource}
rinn vinn_drive vinn {rsource}
vpd_in pd_in 0 0

xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd d3 d2 d1 d0 flash4

.control
save v(vinp_drive) v(vinn_drive) v(vinp) v(vinn) v(d3) v(d2) v(d1) v(d0)
* tmax of 1 ns, so that the output step does not cap the internal step
tran 100p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vinp_drive) v(vinn_drive) v(vinp) v(vinn) v(d3) v(d2) v(d1) v(d0)
.endc
.end
