flash4 overdrive recovery, full scale of either sign and mid-code on alternate cycles
.include spice/slice.spice
.include spice/core.spice
.include build/encoder/encoder.spice
.include spice/flash4.spice
.include benches/fixture/pins.spice
.include benches/fixture/outputs.spice

.param lsb={(vrefp-vrefn)/8} tp={1/fclk}
.csparam tstop={66/fclk}

* +0.3 V (code 15), -0.5 LSB (code 7), -0.3 V (code 0), +0.5 LSB (code 8), so both halves of the bank recover from overdrive
.param full={vrefp-vrefn} mid={lsb/2}
.param t1={tp+0.35n} t2={tp+0.45n}
vinp_src vinp_drive 0 pwl(0 {vcm+full/2} {t1} {vcm+full/2} {t2} {vcm-mid/2} {t1+tp} {vcm-mid/2} {t2+tp} {vcm-full/2}
+ {t1+2*tp} {vcm-full/2} {t2+2*tp} {vcm+mid/2} {t1+3*tp} {vcm+mid/2} {t2+3*tp} {vcm+full/2} {t1+4*tp} {vcm+full/2}) r={t1}
vinn_src vinn_drive 0 pwl(0 {vcm-full/2} {t1} {vcm-full/2} {t2} {vcm+mid/2} {t1+tp} {vcm+mid/2} {t2+tp} {vcm+full/2}
+ {t1+2*tp} {vcm+full/2} {t2+2*tp} {vcm-mid/2} {t1+3*tp} {vcm-mid/2} {t2+3*tp} {vcm-full/2} {t1+4*tp} {vcm-full/2}) r={t1}
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50
vpd_in pd_in 0 0

xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd d3 d2 d1 d0 flash4

.control
set num_threads=1
save v(vinp_drive) v(vinn_drive) v(vinp) v(vinn) v(d3) v(d2) v(d1) v(d0)
* tmax of 1 ns, so that the output step does not cap the internal step
tran 100p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vinp_drive) v(vinn_drive) v(vinp) v(vinn) v(d3) v(d2) v(d1) v(d0)
.endc
.end
