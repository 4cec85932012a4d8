auto-zero memory of the extracted slice on the ladder's end taps, transition after full scale and after mid-code
* make block BENCH=az_memory CORNER=slow
* comparator 15's place: tap15 on the VINP side, tap1 on the VINN side, ideal transition +7 LSB (262.5 mV)
* four searches by bisection of the trial sample's level, which the sample before it differs in:
*   full: the two samples before the trial at full scale on the same side (+0.3 V, above the transition)
*   mid:  the two samples before the trial at mid-code (0 V); full less mid is the auto-zero memory
*   far:  the two samples before the trial at full scale on the far side (-0.3 V)
*   kick: as mid, but the input steps to -0.3 V 0.4 ns after the trial's clock edge, during its decision,
*         as it does in a converter bench whose next sample is at full scale
* in the first three the input holds the trial's level until the decision is read
.include corner.spice
.include build/xschem/ladder.spice
.include build/xschem/bias.spice
.include build/xschem/phases.spice
.include build/extracted/slice.spice
.param fclk=200e6 vrefp=0.40 vrefn=0.10 vcm=0.25
* the first plain newton step of the operating point diverges for some circuits at the slow corner, so gmin stepping starts at once
.option method=gear reltol=1e-4 noopiter
.include sg13g2_stdcell.spice
.include benches/fixture/pins.spice
.param tp={1/fclk}
.param prev=0 trial=0 kick=0 after=-0.3
.csparam per={1/fclk}
.csparam lsb={(vrefp-vrefn)/8}
.csparam vmid={vdd/2}
vpd_in pd_in 0 0

* differential input about vcm, half on each side, through 50 ohm: the previous level for the samples at tp and 2 tp,
* the trial for the sample at 3 tp, and with kick the level after; each step lies 0.4 to 0.5 ns after a clock edge
.param next={kick > 0.5 ? after : trial}
vinp_src inp_src 0 pwl(0 {vcm+prev/2} {2*tp+0.4n} {vcm+prev/2} {2*tp+0.5n} {vcm+trial/2} {3*tp+0.4n} {vcm+trial/2} {3*tp+0.5n} {vcm+next/2})
vinn_src inn_src 0 pwl(0 {vcm-prev/2} {2*tp+0.4n} {vcm-prev/2} {2*tp+0.5n} {vcm-trial/2} {3*tp+0.4n} {vcm-trial/2} {3*tp+0.5n} {vcm-next/2})
rinp inp_src vinp 50
rinn inn_src vinn 50

* the slice with its own ladder, bias and phases
xladder vrefp vrefn pdb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
xbias vdd 0 ibias pdc pdb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 bias
xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases
xslice vdd 0 vinp vinn tap15 tap1 phi1 phi2 phi1eb stb ib15 pdc t slice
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

.control
* search state lives in the const plot, results of each run come back as variables
setplot const
let ok = 0
let tstop = 3*per + 0.75*per + 0.1n
let t_read = 3*per + 0.75*per
let ideal = 7*lsb

let prevs = vector(4)
let prevs[0] = 0.3
let prevs[1] = 0
let prevs[2] = -0.3
let prevs[3] = 0
let kicks = vector(4)*0
let kicks[3] = 1
let transitions = vector(4)*0
let runs = 0
let which = 0
while which < 4
  let prev = prevs[which]
  let kick = kicks[which]
  alterparam prev = $&prev
  alterparam kick = $&kick
* window of the search in volts of VINP - VINN, widened by 2 LSB on a side never seen, twice at most
  let lo = ideal - lsb
  let hi = ideal + lsb
  let lo_seen = 0
  let hi_seen = 0
  let round = 0
  let bracketed = 0
  while round < 3
    let step = 0
    while step < 10
      let vd = (lo + hi)/2
      alterparam trial = $&vd
      reset
      save v(t)
      let const.ok = 0
      tran 20p $&tstop
      let const.ok = length(time)
      if const.ok < 10
        echo "error: a search run failed"
        quit 1
      end
      meas tran t_out find v(t) at=$&const.t_read
      set t_out_s = "$&t_out"
      setplot const
      destroy all
      let runs = runs + 1
      if $t_out_s > vmid
        let hi = vd
        let hi_seen = 1
      else
        let lo = vd
        let lo_seen = 1
      end
      let step = step + 1
    end
    if lo_seen = 1
      if hi_seen = 1
        let bracketed = 1
        break
      end
    end
    if lo_seen = 0
      let lo = hi - 2*lsb
    end
    if hi_seen = 0
      let hi = lo + 2*lsb
    end
    let round = round + 1
  end
  if bracketed = 0
    echo "error: transition after $&prev V not bracketed within 5 LSB of its ideal level"
    quit 1
  end
  let transitions[which] = (lo + hi)/2
  let resolution_mv = (hi - lo)*1000
  let which = which + 1
end

let ideal_mv = ideal*1000
let transition_full_mv = transitions[0]*1000
let transition_mid_mv = transitions[1]*1000
let transition_far_mv = transitions[2]*1000
let az_memory_mv = transition_full_mv - transition_mid_mv
let az_memory_lsb = az_memory_mv/(lsb*1000)
let far_memory_mv = transition_far_mv - transition_mid_mv
let far_memory_lsb = far_memory_mv/(lsb*1000)
let transition_kick_mv = transitions[3]*1000
let kick_mv = transition_kick_mv - transition_mid_mv
let kick_lsb = kick_mv/(lsb*1000)
echo "ideal_mv = $&ideal_mv"
echo "transition_full_mv = $&transition_full_mv"
echo "transition_mid_mv = $&transition_mid_mv"
echo "az_memory_mv = $&az_memory_mv"
echo "az_memory_lsb = $&az_memory_lsb"
echo "transition_far_mv = $&transition_far_mv"
echo "far_memory_mv = $&far_memory_mv"
echo "far_memory_lsb = $&far_memory_lsb"
echo "transition_kick_mv = $&transition_kick_mv"
echo "kick_mv = $&kick_mv"
echo "kick_lsb = $&kick_lsb"
echo "resolution_mv = $&resolution_mv"
echo "search_runs = $&runs"
.endc
.end
