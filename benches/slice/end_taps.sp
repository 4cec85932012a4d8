comparator slice on ideal reference voltages, transitions at both end taps against the middle tap
* slices 1, 8 and 15 of the column, each with its own input; the transitions are found by bisection in one run
.include spice/slice.spice
.include build/xschem/bias.spice
.include build/xschem/phases.spice
.include benches/fixture/pins.spice
.option reltol=1e-4 noopiter
.param lsb={(vrefp-vrefn)/8}
.param half1=0 half8=0 half15=0
.csparam per={1/fclk}
.csparam vmid={vdd/2}
.csparam lsb={(vrefp-vrefn)/8}
vpd_in pd_in 0 0

* tap k of the ladder as an ideal source
vtap1 tap1 0 {vrefn+1*lsb/2}
vtap8 tap8 0 {vrefn+8*lsb/2}
vtap15 tap15 0 {vrefn+15*lsb/2}

* differential input of each slice about vcm, half on each side, through 50 ohm
vcommon common 0 {vcm}
vhalfp1 inp1_src common dc {half1}
vhalfn1 common inn1_src dc {half1}
rinp1 inp1_src vinp1 50
rinn1 inn1_src vinn1 50
vhalfp8 inp8_src common dc {half8}
vhalfn8 common inn8_src dc {half8}
rinp8 inp8_src vinp8 50
rinn8 inn8_src vinn8 50
vhalfp15 inp15_src common dc {half15}
vhalfn15 common inn15_src dc {half15}
rinp15 inp15_src vinp15 50
rinn15 inn15_src vinn15 50

xbias vdd 0 ibias pdc pdb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 bias
xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases
xslice1 vdd 0 vinp1 vinn1 tap1 tap15 phi1 phi2 phi1eb stb ib1 pdc t1 slice
xslice8 vdd 0 vinp8 vinn8 tap8 tap8 phi1 phi2 phi1eb stb ib8 pdc t8 slice
xslice15 vdd 0 vinp15 vinn15 tap15 tap1 phi1 phi2 phi1eb stb ib15 pdc t15 slice
xload1 t1 0 cparasitic C=10f
xload8 t8 0 cparasitic C=10f
xload15 t15 0 cparasitic C=10f

* the other twelve slices on the phase lines, and the encoder's clock and clear:
* each slice's load on the line, gates and wiring, 32.2, 23.1, 13.1 and 24.1 fF on the tile's extraction
* (make block BENCH=slice_loads)
cphi1 phi1 0 386f
cphi2 phi2 0 277f
cphi1eb phi1eb 0 157f
cstb stb 0 289f
crclk rclk 0 15f
crstb rstb 0 15f

.save v(t1) v(t8) v(t15)
.control
setplot const
let ok = 0
let tstop = 2*per
let t_read = 2*per - 0.1n

* search window about each ideal transition, in volts of VINP - VINN
compose slices values 1 8 15
let ideal = (slices - 8)*lsb
let range = 15m
let lo = ideal - range
let hi = ideal + range
let steps = 9
let step = 0
while step < steps
  let k = 0
  while k < 3
    let name = slices[k]
    let half = (lo[k] + hi[k])/4
    alterparam half$&name = $&half
    let k = k + 1
  end
  reset
  let const.ok = 0
  tran 50p $&tstop
  let const.ok = length(time)
  if const.ok < 10
    echo "error: a search run failed"
    quit 1
  end
  let k = 0
  while k < 3
    let name = const.slices[k]
    meas tran decision find v(t$&name) at=$&const.t_read
    let trial = (const.lo[k] + const.hi[k])/2
    if decision > const.vmid
      let const.hi[k] = trial
    else
      let const.lo[k] = trial
    end
    let k = k + 1
  end
  destroy all
  setplot const
  let step = step + 1
end

* a transition still at a window end was never bracketed
let k = 0
while k < 3
  let name = slices[k]
  if lo[k] = ideal[k] - range
    echo "error: transition of slice $&name below its search window"
    quit 1
  end
  if hi[k] = ideal[k] + range
    echo "error: transition of slice $&name above its search window"
    quit 1
  end
  let k = k + 1
end

let error = ((lo + hi)/2 - ideal)*1000
let error1_mv = error[0]
let error8_mv = error[1]
let error15_mv = error[2]
let end_error1_mv = error[0] - error[1]
let end_error15_mv = error[2] - error[1]
let end_tap_error_mv = abs(end_error1_mv)
if abs(end_error15_mv) > end_tap_error_mv
  let end_tap_error_mv = abs(end_error15_mv)
end
let resolution_mv = (hi[1] - lo[1])*1000
echo "error1_mv = $&error1_mv"
echo "error8_mv = $&error8_mv"
echo "error15_mv = $&error15_mv"
echo "end_error1_mv = $&end_error1_mv"
echo "end_error15_mv = $&end_error15_mv"
echo "end_tap_error_mv = $&end_tap_error_mv"
echo "resolution_mv = $&resolution_mv"
.endc
.end
