flash4 largest voltage across a thin-oxide device, wake and full-scale steps, then power-down
.include spice/core.spice
.include build/encoder/encoder.spice
.include spice/flash4.spice
.include benches/fixture/pins.spice
.include benches/fixture/outputs.spice

* gear, so that no ringing of the integration adds to the overshoot that is read
.option method=gear

.param lsb={(vrefp-vrefn)/8} tp={1/fclk}
.param full={vrefp-vrefn} mid={lsb/2}
.param release={tp+0.2n} sleep={release+8*tp+0.6n}
.csparam tstop={release+10*tp}
.csparam quiet_from={release+2*tp} quiet_to={sleep}

* released from power-down, then full scale of either sign and mid-code on alternate cycles, then asserted again
.param t1={release+tp+0.35n} t2={release+tp+0.45n}
vinp_src vinp_drive 0 pwl(0 {vcm+full/2} {t1} {vcm+full/2} {t2} {vcm-mid/2} {t1+tp} {vcm-mid/2} {t2+tp} {vcm-full/2}
+ {t1+2*tp} {vcm-full/2} {t2+2*tp} {vcm+mid/2} {t1+3*tp} {vcm+mid/2} {t2+3*tp} {vcm+full/2} {t1+4*tp} {vcm+full/2}) r={t1}
vinn_src vinn_drive 0 pwl(0 {vcm-full/2} {t1} {vcm-full/2} {t2} {vcm+mid/2} {t1+tp} {vcm+mid/2} {t2+tp} {vcm+full/2}
+ {t1+2*tp} {vcm+full/2} {t2+2*tp} {vcm-mid/2} {t1+3*tp} {vcm-mid/2} {t2+3*tp} {vcm-full/2} {t1+4*tp} {vcm-full/2}) r={t1}
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50
vpd_in pd_in 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0 {sleep} 0 {sleep+50p} {vdd})

xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd d3 d2 d1 d0 flash4

.control
set num_threads=1
tran 20p $&tstop
echo "quiet window from $&quiet_from to $&quiet_to"
set wr_singlescale
set wr_vecnames
.endc
.end
