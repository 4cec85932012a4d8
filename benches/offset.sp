input-referred offset of comparator 8 by bisection
* comparator 8 takes tap 8 on both sides, so its ideal transition is at 0 V
.include spice/slice.spice
.include benches/fixture/pins.spice
* the first plain newton step of the operating point diverges for some mismatch samples at the slow corner, so gmin stepping starts at once
* gear and a tight reltol, because the search resolves 0.16 mV
.option reltol=1e-4 method=gear noopiter
.param half=0
.csparam per={1/fclk}
.csparam vmid={vdd/2}
vpd_in pd_in 0 0

* differential input about vcm, half on each side; each trial alters the two sources and runs again
* without a reset, which would parse the netlist once more and gives the same figures
vcommon common 0 {vcm}
vhalfp inp_src common dc {half}
vhalfn common inn_src dc {half}
rinp inp_src vinp 50
rinn inn_src vinn 50

* the slice with its own ladder, bias and phases
xladder vrefp vrefn pdb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
xbias vdd 0 ibias pdc pdb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 bias
xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases
xslice vdd 0 vinp vinn tap8 tap8 phi1 phi2 phi1eb stb ib8 pdc t slice
xload t 0 cparasitic C=10f

* the other fourteen slices on the phase lines, and the encoder's clock and clear:
* each slice's load on the line, gates and wiring, 32.2, 23.1, 13.1 and 24.1 fF on the tile's extraction
* (make block BENCH=slice_loads)
cphi1 phi1 0 451f
cphi2 phi2 0 323f
cphi1eb phi1eb 0 183f
cstb stb 0 337f
crclk rclk 0 15f
crstb rstb 0 15f

.save v(t) v(stb) v(xslice.gp) v(xslice.gn) v(xslice.dp) v(xslice.dn) v(xslice.xpreamp.tail)
.control
* search state lives in the const plot, results of each run come back as variables
setplot const
let ok = 0
* the sr latch holds the decision once the strobe has fallen, so it is read 1 ns after clk falls
let tstop = 1.5*per + 1.1n
let t_read = 1.5*per + 1n
let tstop_stored = per + 0.1n
let t_stored = per

let range = 20m
let steps = 8
let pass = 1
let bracketed = 0
let run = 0
while pass <= 2
  let lo = -range
  let hi = range
  let step = 0
  while step < steps
    let vd = (lo + hi)/2
    let half = vd/2
    alter vhalfp dc = $&half
    alter vhalfn dc = $&half
    let const.ok = 0
    tran 50p $&tstop 0 1n
    let const.ok = length(time)
    if const.ok < 10
      echo "error: a search run failed"
      quit 1
    end
    meas tran t_out find v(t) at=$&const.t_read
    meas tran strobe_at when v(stb)=$&const.vmid rise=1
    let before_strobe = strobe_at - 20p
    meas tran gp_strobe find v(xslice.gp) at=$&before_strobe
    meas tran gn_strobe find v(xslice.gn) at=$&before_strobe
    let gate_strobe = gp_strobe - gn_strobe
    meas tran dp_strobe find v(xslice.dp) at=before_strobe
    meas tran dn_strobe find v(xslice.dn) at=before_strobe
    let drain_strobe = dp_strobe - dn_strobe
    set drain_s = "$&drain_strobe"
    set t_out_s = "$&t_out"
    set gate_s = "$&gate_strobe"
    setplot const
    let run = run + 1
    if run = 1
      let vd_first = vd
      let gate_first = $gate_s
      let drain_first = $drain_s
    end
    if run = 2
      let vd_second = vd
      let gate_second = $gate_s
      let drain_second = $drain_s
    end
    if $t_out_s > vmid
      let hi = vd
    else
      let lo = vd
    end
    let step = step + 1
  end

* a bracket still at a range limit was never tested there
  let ends_ok = 1
  if lo = -range
    let half = -range/2
    alter vhalfp dc = $&half
    alter vhalfn dc = $&half
    let const.ok = 0
    tran 50p $&tstop 0 1n
    let const.ok = length(time)
    if const.ok < 10
      echo "error: a search run failed"
      quit 1
    end
    meas tran t_out find v(t) at=$&const.t_read
    set t_out_s = "$&t_out"
    setplot const
    if $t_out_s > vmid
      let ends_ok = 0
    end
  end
  if hi = range
    let half = range/2
    alter vhalfp dc = $&half
    alter vhalfn dc = $&half
    let const.ok = 0
    tran 50p $&tstop 0 1n
    let const.ok = length(time)
    if const.ok < 10
      echo "error: a search run failed"
      quit 1
    end
    meas tran t_out find v(t) at=$&const.t_read
    set t_out_s = "$&t_out"
    setplot const
    if $t_out_s < vmid
      let ends_ok = 0
    end
  end
  if ends_ok = 1
    let bracketed = 1
    break
  end
  let range = range*4
  let steps = 10
  let pass = pass + 1
end

if bracketed = 1
* stored state of a run at the transition
  let transition = (lo + hi)/2
  let half = transition/2
  alter vhalfp dc = $&half
  alter vhalfn dc = $&half
  let const.ok = 0
  tran 50p $&tstop_stored 0 1n
  let const.ok = length(time)
  if const.ok < 10
    echo "error: a search run failed"
    quit 1
  end
  meas tran gp_stored find v(xslice.gp) at=$&const.t_stored
  meas tran gn_stored find v(xslice.gn) at=$&const.t_stored
  let stored = gp_stored - gn_stored
  let az_level = (gp_stored + gn_stored)/2
  meas tran tail_vds find v(xslice.xpreamp.tail) at=$&const.t_stored
  set stored_s = "$&stored"
  set az_s = "$&az_level"
  set tail_s = "$&tail_vds"
  setplot const

* the raw offset adds back what auto-zero stored on the input capacitors, referred to the input
  let attenuation = -(gate_second - gate_first)/(vd_second - vd_first)
  let offset_mv = transition*1000
  let gain_strobe = -(drain_second - drain_first)/(gate_second - gate_first)
  echo "gain_strobe = $&gain_strobe"
  let raw_offset_mv = (transition - $stored_s/attenuation)*1000
  let resolution_mv = (hi - lo)*1000
  let az_level_v = $az_s
  let tail_vds_v = $tail_s
  echo "offset_mv = $&offset_mv"
  echo "raw_offset_mv = $&raw_offset_mv"
  echo "attenuation = $&attenuation"
  echo "az_level_v = $&az_level_v"
  echo "tail_vds_v = $&tail_vds_v"
  echo "resolution_mv = $&resolution_mv"
  echo "search_runs = $&run"
else
  let range_mv = range*1000/4
  echo "error: transition not bracketed within +/- $&range_mv mV"
  quit 1
end
.endc
.end
