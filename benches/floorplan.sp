core floorplan, the row's lines with their resistance between the extracted slices
.include spice/slice.spice
.include benches/fixture/pins.spice

.param lsb={(vrefp-vrefn)/8} tp={1/fclk}
.csparam tstop={6/fclk}
.csparam tper={1/fclk}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam vlow={vrefn}
.csparam vstep={(vrefp-vrefn)/16}

* the kit's high-end metal and via resistance at every corner, so each figure is the worst
.param rsh_m3=0.103 rsh_m5=0.103 rsh_tm1=0.021 rsh_tm2=0.0145
.param rvia=20 rvia5=4 rvia6=2.2

* lines across the row: width, and the tap in each slice that the line reaches through its vias
.param pitch=23.8
.param w_supply=6.0 w_stb=1.64 w_phi1eb=1.64 w_pd=1.0 w_vin=1.5 w_phi=1.5
.param r_supply={pitch/w_supply*rsh_tm2} r_stb={pitch/w_stb*rsh_tm1} r_phi1eb={pitch/w_phi1eb*rsh_tm1}
.param r_pd={pitch/w_pd*rsh_m5} r_vin={pitch/w_vin*rsh_m5} r_phi={pitch/w_phi*rsh_m5}

* two stacks of 2 x 2 cuts (via4, via5) and one topvia2 join each supply strap to a slice
.param r_stack={(rvia/4+rvia5/4+rvia6)/2}
* metal5 lines drop to their riser through one via4, topmetal1 lines through a via4 and a topvia1
.param r_drop5={rvia} r_drop6={rvia+rvia5}

* tap lines: from the ladder's tap bar (metal3, 1 um) down the slice's metal4 pin, 4-cut vias;
* a pin takes its tap either within 7 um (the neighbouring slice's pin) or across its pair, 41 um
.param w_tap=1.0 tap_near=7.0 tap_far=41.0 tap_drop=2.0
.param r_tap_near={(tap_near/w_tap)*rsh_m3+tap_drop/0.2*rsh_m3+rvia/4}
.param r_tap_far={(tap_far/w_tap)*rsh_m3+tap_drop/0.2*rsh_m3+rvia/4}
.csparam tap_far_ohm={r_tap_far}

* input alternates full scale of either sign with mid-code, so the latches decide both ways
.param full={vrefp-vrefn} mid={lsb/2}
.param t1={tp+0.35n} t2={tp+0.45n}
vinp_src vinp_drive 0 pwl(0 {vcm+full/2} {t1} {vcm+full/2} {t2} {vcm-mid/2} {t1+tp} {vcm-mid/2} {t2+tp} {vcm-full/2}
+ {t1+2*tp} {vcm-full/2} {t2+2*tp} {vcm+mid/2} {t1+3*tp} {vcm+mid/2} {t2+3*tp} {vcm+full/2} {t1+4*tp} {vcm+full/2}) r={t1}
vinn_src vinn_drive 0 pwl(0 {vcm-full/2} {t1} {vcm-full/2} {t2} {vcm+mid/2} {t1+tp} {vcm+mid/2} {t2+tp} {vcm+full/2}
+ {t1+2*tp} {vcm+full/2} {t2+2*tp} {vcm-mid/2} {t1+3*tp} {vcm-mid/2} {t2+3*tp} {vcm-full/2} {t1+4*tp} {vcm-full/2}) r={t1}
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50
vpd_in pd_in 0 0

* the macro's supply reaches the row's straps at both ends; phases and ladder sit at the left end
rvdd_left vdd vdd_0l 1m
rvdd_right vdd vdd_15l 1m
rvss_left 0 vss_0l 1m
rvss_right 0 vss_15l 1m
xladder vrefp vrefn pdb vss_0l tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
xbias vdd_0l vss_0l ibias pdc pdb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 bias
xphases vdd_0l vss_0l clk pd pdb phi1_0l phi2_0l phi1eb_0l stb_0l rclk rstb pdc phases
rpd_feed pdc pd_0l 1m

* inputs enter at the right end
rvinp_feed vinp vinp_15l 1m
rvinn_feed vinn vinn_15l 1m

* one line segment a pitch: node NAME_pl sits at the left edge of position p
.subckt pitch_lines vdd_a vdd_b vss_a vss_b stb_a stb_b phi1eb_a phi1eb_b pd_a pd_b vinp_a vinp_b vinn_a vinn_b
+ phi1_a phi1_b phi2_a phi2_b
rvdd vdd_a vdd_b {r_supply}
rvss vss_a vss_b {r_supply}
rstb stb_a stb_b {r_stb}
rphi1eb phi1eb_a phi1eb_b {r_phi1eb}
rpd pd_a pd_b {r_pd}
rvinp vinp_a vinp_b {r_vin}
rvinn vinn_a vinn_b {r_vin}
rphi1 phi1_a phi1_b {r_phi}
rphi2 phi2_a phi2_b {r_phi}
.ends pitch_lines

* one slice on its lines: each line is tapped at the slice's own riser (x from the slice's left edge)
.subckt placed_slice vdd_l vdd_r vss_l vss_r stb_l stb_r phi1eb_l phi1eb_r pd_l pd_r vinp_l vinp_r vinn_l vinn_r
+ phi1_l phi1_r phi2_l phi2_r refp refn ib t vdd_s vss_s stb_s phi1eb_s phi1_s phi2_s
rvdd_a vdd_l vdd_x {16.5/pitch*r_supply}
rvdd_b vdd_x vdd_r {7.3/pitch*r_supply}
rvdd_s vdd_x vdd_s {r_stack}
rvss_a vss_l vss_x {16.5/pitch*r_supply}
rvss_b vss_x vss_r {7.3/pitch*r_supply}
rvss_s vss_x vss_s {r_stack}
rstb_a stb_l stb_x {20.45/pitch*r_stb}
rstb_b stb_x stb_r {3.35/pitch*r_stb}
rstb_s stb_x stb_s {r_drop6}
rphi1eb_a phi1eb_l phi1eb_x {2.75/pitch*r_phi1eb}
rphi1eb_b phi1eb_x phi1eb_r {21.05/pitch*r_phi1eb}
rphi1eb_s phi1eb_x phi1eb_s {r_drop6}
rpd_a pd_l pd_x {21.65/pitch*r_pd}
rpd_b pd_x pd_r {2.15/pitch*r_pd}
rpd_s pd_x pd_s {r_drop5}
rvinp_a vinp_l vinp_x {0.35/pitch*r_vin}
rvinp_b vinp_x vinp_r {23.45/pitch*r_vin}
rvinp_s vinp_x vinp_s {r_drop5}
rvinn_a vinn_l vinn_x {23.45/pitch*r_vin}
rvinn_b vinn_x vinn_r {0.35/pitch*r_vin}
rvinn_s vinn_x vinn_s {r_drop5}
rphi1_a phi1_l phi1_x {1.55/pitch*r_phi}
rphi1_b phi1_x phi1_r {22.25/pitch*r_phi}
rphi1_s phi1_x phi1_s {r_drop5}
rphi2_a phi2_l phi2_x {2.15/pitch*r_phi}
rphi2_b phi2_x phi2_r {21.65/pitch*r_phi}
rphi2_s phi2_x phi2_s {r_drop5}
xslice vdd_s vss_s vinp_s vinn_s refp refn phi1_s phi2_s phi1eb_s stb_s ib pd_s t slice
.ends placed_slice

* the row, slices 1, 15, 2, 14, ... 7, 9, 8 from the left; tap k and tap 16-k serve the pair of slices k and 16-k
.subckt row_position vdd_l vdd_r vss_l vss_r stb_l stb_r phi1eb_l phi1eb_r pd_l pd_r vinp_l vinp_r vinn_l vinn_r
+ phi1_l phi1_r phi2_l phi2_r tap_refp tap_refn ib t vdd_s vss_s stb_s phi1eb_s phi1_s phi2_s refp_s refn_s r_refp=1 r_refn=1
rrefp tap_refp refp_s {r_refp}
rrefn tap_refn refn_s {r_refn}
xplaced vdd_l vdd_r vss_l vss_r stb_l stb_r phi1eb_l phi1eb_r pd_l pd_r vinp_l vinp_r vinn_l vinn_r
+ phi1_l phi1_r phi2_l phi2_r refp_s refn_s ib t vdd_s vss_s stb_s phi1eb_s phi1_s phi2_s placed_slice
.ends row_position

* position p: its lines run from node _pl to node _(p+1)l
x0 vdd_0l vdd_1l vss_0l vss_1l stb_0l stb_1l phi1eb_0l phi1eb_1l pd_0l pd_1l vinp_0l vinp_1l vinn_0l vinn_1l phi1_0l phi1_1l phi2_0l phi2_1l
+ tap1 tap15 ib1 t1 vdd_s0 vss_s0 stb_s0 phi1eb_s0 phi1_s0 phi2_s0 refp_s0 refn_s0 row_position r_refp={r_tap_far} r_refn={r_tap_near}
x1 vdd_1l vdd_2l vss_1l vss_2l stb_1l stb_2l phi1eb_1l phi1eb_2l pd_1l pd_2l vinp_1l vinp_2l vinn_1l vinn_2l phi1_1l phi1_2l phi2_1l phi2_2l
+ tap15 tap1 ib15 t15 vdd_s1 vss_s1 stb_s1 phi1eb_s1 phi1_s1 phi2_s1 refp_s1 refn_s1 row_position r_refp={r_tap_near} r_refn={r_tap_far}
x2 vdd_2l vdd_3l vss_2l vss_3l stb_2l stb_3l phi1eb_2l phi1eb_3l pd_2l pd_3l vinp_2l vinp_3l vinn_2l vinn_3l phi1_2l phi1_3l phi2_2l phi2_3l
+ tap2 tap14 ib2 t2 vdd_s2 vss_s2 stb_s2 phi1eb_s2 phi1_s2 phi2_s2 refp_s2 refn_s2 row_position r_refp={r_tap_far} r_refn={r_tap_near}
x3 vdd_3l vdd_4l vss_3l vss_4l stb_3l stb_4l phi1eb_3l phi1eb_4l pd_3l pd_4l vinp_3l vinp_4l vinn_3l vinn_4l phi1_3l phi1_4l phi2_3l phi2_4l
+ tap14 tap2 ib14 t14 vdd_s3 vss_s3 stb_s3 phi1eb_s3 phi1_s3 phi2_s3 refp_s3 refn_s3 row_position r_refp={r_tap_near} r_refn={r_tap_far}
x4 vdd_4l vdd_5l vss_4l vss_5l stb_4l stb_5l phi1eb_4l phi1eb_5l pd_4l pd_5l vinp_4l vinp_5l vinn_4l vinn_5l phi1_4l phi1_5l phi2_4l phi2_5l
+ tap3 tap13 ib3 t3 vdd_s4 vss_s4 stb_s4 phi1eb_s4 phi1_s4 phi2_s4 refp_s4 refn_s4 row_position r_refp={r_tap_far} r_refn={r_tap_near}
x5 vdd_5l vdd_6l vss_5l vss_6l stb_5l stb_6l phi1eb_5l phi1eb_6l pd_5l pd_6l vinp_5l vinp_6l vinn_5l vinn_6l phi1_5l phi1_6l phi2_5l phi2_6l
+ tap13 tap3 ib13 t13 vdd_s5 vss_s5 stb_s5 phi1eb_s5 phi1_s5 phi2_s5 refp_s5 refn_s5 row_position r_refp={r_tap_near} r_refn={r_tap_far}
x6 vdd_6l vdd_7l vss_6l vss_7l stb_6l stb_7l phi1eb_6l phi1eb_7l pd_6l pd_7l vinp_6l vinp_7l vinn_6l vinn_7l phi1_6l phi1_7l phi2_6l phi2_7l
+ tap4 tap12 ib4 t4 vdd_s6 vss_s6 stb_s6 phi1eb_s6 phi1_s6 phi2_s6 refp_s6 refn_s6 row_position r_refp={r_tap_far} r_refn={r_tap_near}
x7 vdd_7l vdd_8l vss_7l vss_8l stb_7l stb_8l phi1eb_7l phi1eb_8l pd_7l pd_8l vinp_7l vinp_8l vinn_7l vinn_8l phi1_7l phi1_8l phi2_7l phi2_8l
+ tap12 tap4 ib12 t12 vdd_s7 vss_s7 stb_s7 phi1eb_s7 phi1_s7 phi2_s7 refp_s7 refn_s7 row_position r_refp={r_tap_near} r_refn={r_tap_far}
x8 vdd_8l vdd_9l vss_8l vss_9l stb_8l stb_9l phi1eb_8l phi1eb_9l pd_8l pd_9l vinp_8l vinp_9l vinn_8l vinn_9l phi1_8l phi1_9l phi2_8l phi2_9l
+ tap5 tap11 ib5 t5 vdd_s8 vss_s8 stb_s8 phi1eb_s8 phi1_s8 phi2_s8 refp_s8 refn_s8 row_position r_refp={r_tap_far} r_refn={r_tap_near}
x9 vdd_9l vdd_10l vss_9l vss_10l stb_9l stb_10l phi1eb_9l phi1eb_10l pd_9l pd_10l vinp_9l vinp_10l vinn_9l vinn_10l phi1_9l phi1_10l phi2_9l phi2_10l
+ tap11 tap5 ib11 t11 vdd_s9 vss_s9 stb_s9 phi1eb_s9 phi1_s9 phi2_s9 refp_s9 refn_s9 row_position r_refp={r_tap_near} r_refn={r_tap_far}
x10 vdd_10l vdd_11l vss_10l vss_11l stb_10l stb_11l phi1eb_10l phi1eb_11l pd_10l pd_11l vinp_10l vinp_11l vinn_10l vinn_11l phi1_10l phi1_11l phi2_10l phi2_11l
+ tap6 tap10 ib6 t6 vdd_s10 vss_s10 stb_s10 phi1eb_s10 phi1_s10 phi2_s10 refp_s10 refn_s10 row_position r_refp={r_tap_far} r_refn={r_tap_near}
x11 vdd_11l vdd_12l vss_11l vss_12l stb_11l stb_12l phi1eb_11l phi1eb_12l pd_11l pd_12l vinp_11l vinp_12l vinn_11l vinn_12l phi1_11l phi1_12l phi2_11l phi2_12l
+ tap10 tap6 ib10 t10 vdd_s11 vss_s11 stb_s11 phi1eb_s11 phi1_s11 phi2_s11 refp_s11 refn_s11 row_position r_refp={r_tap_near} r_refn={r_tap_far}
x12 vdd_12l vdd_13l vss_12l vss_13l stb_12l stb_13l phi1eb_12l phi1eb_13l pd_12l pd_13l vinp_12l vinp_13l vinn_12l vinn_13l phi1_12l phi1_13l phi2_12l phi2_13l
+ tap7 tap9 ib7 t7 vdd_s12 vss_s12 stb_s12 phi1eb_s12 phi1_s12 phi2_s12 refp_s12 refn_s12 row_position r_refp={r_tap_far} r_refn={r_tap_near}
x13 vdd_13l vdd_14l vss_13l vss_14l stb_13l stb_14l phi1eb_13l phi1eb_14l pd_13l pd_14l vinp_13l vinp_14l vinn_13l vinn_14l phi1_13l phi1_14l phi2_13l phi2_14l
+ tap9 tap7 ib9 t9 vdd_s13 vss_s13 stb_s13 phi1eb_s13 phi1_s13 phi2_s13 refp_s13 refn_s13 row_position r_refp={r_tap_near} r_refn={r_tap_far}
x14 vdd_14l vdd_15l vss_14l vss_15l stb_14l stb_15l phi1eb_14l phi1eb_15l pd_14l pd_15l vinp_14l vinp_15l vinn_14l vinn_15l phi1_14l phi1_15l phi2_14l phi2_15l
+ tap8 tap8 ib8 t8 vdd_s14 vss_s14 stb_s14 phi1eb_s14 phi1_s14 phi2_s14 refp_s14 refn_s14 row_position r_refp={r_tap_near} r_refn={r_tap_near}

* the encoder's inputs, clock and clear
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f
ct7 t7 0 10f
ct8 t8 0 10f
ct9 t9 0 10f
ct10 t10 0 10f
ct11 t11 0 10f
ct12 t12 0 10f
ct13 t13 0 10f
ct14 t14 0 10f
ct15 t15 0 10f
crclk rclk 0 15f
crstb rstb 0 15f

.control
set num_threads=1
save v(vdd) v(clk) v(stb_s0) v(stb_s14) v(x14.xplaced.xslice.gp) v(refp_s14)
+ v(phi1_s0) v(phi1_s1) v(phi1_s2) v(phi1_s3) v(phi1_s4) v(phi1_s5) v(phi1_s6) v(phi1_s7)
+ v(phi1_s8) v(phi1_s9) v(phi1_s10) v(phi1_s11) v(phi1_s12) v(phi1_s13) v(phi1_s14)
+ v(phi2_s0) v(phi2_s1) v(phi2_s2) v(phi2_s3) v(phi2_s4) v(phi2_s5) v(phi2_s6) v(phi2_s7)
+ v(phi2_s8) v(phi2_s9) v(phi2_s10) v(phi2_s11) v(phi2_s12) v(phi2_s13) v(phi2_s14)
+ v(phi1eb_s0) v(phi1eb_s1) v(phi1eb_s2) v(phi1eb_s3) v(phi1eb_s4) v(phi1eb_s5) v(phi1eb_s6) v(phi1eb_s7)
+ v(phi1eb_s8) v(phi1eb_s9) v(phi1eb_s10) v(phi1eb_s11) v(phi1eb_s12) v(phi1eb_s13) v(phi1eb_s14)
+ v(vdd_s0) v(vdd_s1) v(vdd_s2) v(vdd_s3) v(vdd_s4) v(vdd_s5) v(vdd_s6) v(vdd_s7)
+ v(vdd_s8) v(vdd_s9) v(vdd_s10) v(vdd_s11) v(vdd_s12) v(vdd_s13) v(vdd_s14)
+ v(vss_s0) v(vss_s1) v(vss_s2) v(vss_s3) v(vss_s4) v(vss_s5) v(vss_s6) v(vss_s7)
+ v(vss_s8) v(vss_s9) v(vss_s10) v(vss_s11) v(vss_s12) v(vss_s13) v(vss_s14)
+ v(refp_s0) v(refn_s0) v(refp_s1) v(refn_s1) v(refp_s12) v(refn_s12) v(refp_s13) v(refn_s13)
tran 100p $&tstop 0 1n

* the last two cycles, after the operating point has settled
let from = tstop - 2*tper
let rise_first = 1
let rise_last = 0
let fall_first = 1
let fall_last = 0
let drop = 0
let p = 0
while p < 15
  meas tran rise_at when v(phi1eb_s$&p)=$&vhalf rise=last
  meas tran fall_at when v(phi1eb_s$&p)=$&vhalf fall=last
  if rise_at < rise_first
    let rise_first = rise_at
  end
  if rise_at > rise_last
    let rise_last = rise_at
  end
  if fall_at < fall_first
    let fall_first = fall_at
  end
  if fall_at > fall_last
    let fall_last = fall_at
  end
  meas tran phi2_fall when v(phi2_s$&p)=$&vhalf fall=last
  meas tran phi1_rise when v(phi1_s$&p)=$&vhalf rise=last
  let gap = phi1_rise - phi2_fall
  if p = 0
    let gap_low = gap
    let gap_high = gap
  end
  if gap < gap_low
    let gap_low = gap
  end
  if gap > gap_high
    let gap_high = gap
  end
  meas tran vdd_low min v(vdd_s$&p) from=$&from to=$&tstop
  meas tran vss_high max v(vss_s$&p) from=$&from to=$&tstop
  if vsupply - vdd_low > drop
    let drop = vsupply - vdd_low
  end
  if vss_high > drop
    let drop = vss_high
  end
  let p = p + 1
end
let skew_rise = (rise_last - rise_first)*1e12
let skew_fall = (fall_last - fall_first)*1e12
let skew = skew_rise
if skew_fall > skew
  let skew = skew_fall
end
let drop_mv = drop*1e3
let gap_ps = gap_low*1e12
let gap_spread = (gap_high - gap_low)*1e12

* far-pin taps at the last strobe against their ideal levels: taps 1 and 15 at both ends of the ladder,
* taps 7 and 9 beside the middle
meas tran strobe_at when v(stb_s14)=$&vhalf rise=last
meas tran level0 find v(refp_s0) at=$&strobe_at
meas tran level1 find v(refn_s1) at=$&strobe_at
meas tran level2 find v(refn_s0) at=$&strobe_at
meas tran level3 find v(refp_s1) at=$&strobe_at
meas tran level4 find v(refp_s12) at=$&strobe_at
meas tran level5 find v(refn_s13) at=$&strobe_at
meas tran level6 find v(refn_s12) at=$&strobe_at
meas tran level7 find v(refp_s13) at=$&strobe_at
let errors = vector(8)
let errors[0] = abs(level0 - (vlow + vstep))
let errors[1] = abs(level1 - (vlow + vstep))
let errors[2] = abs(level2 - (vlow + 15*vstep))
let errors[3] = abs(level3 - (vlow + 15*vstep))
let errors[4] = abs(level4 - (vlow + 7*vstep))
let errors[5] = abs(level5 - (vlow + 7*vstep))
let errors[6] = abs(level6 - (vlow + 9*vstep))
let errors[7] = abs(level7 - (vlow + 9*vstep))
let tap_error = vecmax(errors)

* each comparator decides against the difference of its two taps, so that difference is what counts
let references = vector(4)
let references[0] = abs((level0 - level2) - (vstep - 15*vstep))
let references[1] = abs((level3 - level1) - (15*vstep - vstep))
let references[2] = abs((level4 - level6) - (7*vstep - 9*vstep))
let references[3] = abs((level7 - level5) - (9*vstep - 7*vstep))
let reference_error_mv = vecmax(references)*1e3
let tap_error_mv = tap_error*1e3
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
echo "skew_ps = $&skew"
echo "supply_drop_mv = $&drop_mv"
echo "gap_ps = $&gap_ps"
echo "gap_spread_ps = $&gap_spread"
echo "tap_error_mv = $&tap_error_mv"
echo "reference_error_mv = $&reference_error_mv"

* slice 8's auto-zero and ladder switch gates, and the levels of their channels, for the switch order
* that doc/switch_order.py reads against the kit's device curves
set wr_singlescale
set wr_vecnames
wrdata switches.txt v(phi1eb_s14) v(phi2_s14) v(x14.xplaced.xslice.gp) v(refp_s14)

* the worst tap line is a pin across its pair
echo "tap_line_ohm = $&tap_far_ohm"
.endc
.end
