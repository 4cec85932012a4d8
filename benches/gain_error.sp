core gain error, the end transitions 1 and 15 found by bisection in one run
.include spice/slice.spice
.include spice/core.spice
.include benches/fixture/pins.spice

.param tp={1/fclk}
.param lev1=0 lev15=0
.csparam lsb={(vrefp-vrefn)/8}
.csparam tper={1/fclk}
.csparam vhalf={vdd/2}
.csparam tstop={4.75/fclk+0.1n}
* trap damped slightly, as in the linearity search, because undamped trap stopped at fast with a time step
* too small at the strobe; both levels stay within one search step of undamped trap
.option xmu=0.45

* each trial is held for two samples, and the sample read has its own level before and after it
* because an input step during a decision moves that decision: level 1 up to the sample at 2 tp, read at tp
* from comparator 1, and level 15 at 3 tp and 4 tp, read at 4 tp from comparator 15
vinp_src vinp_drive 0 pwl(0 {vcm+lev1/2}
+ {2*tp+0.4n} {vcm+lev1/2} {2*tp+0.5n} {vcm+lev15/2}
+ )
vinn_src vinn_drive 0 pwl(0 {vcm-lev1/2}
+ {2*tp+0.4n} {vcm-lev1/2} {2*tp+0.5n} {vcm-lev15/2}
+ )
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50
vpd_in pd_in 0 0

xcore vdd 0 vinp vinn vrefp vrefn ibias clk pd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rclk rstb core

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
setplot const
let ok = 0

* the two searches, comparator 1 (index 0, read at the sample at tp) and comparator 15 (index 1, read at 4 tp),
* in volts of VINP - VINN, and whether each end of a window was seen
let comparator = vector(2)*14 + 1
let ideal = (comparator - 8)*lsb
let read_edge = vector(2)*3 + 1
let lo = ideal - lsb
let hi = ideal + lsb
let lo_seen = vector(2)*0
let hi_seen = vector(2)*0
let unbracketed = 2
let round = 0

* seven passes resolve 2/128 LSB; a search that never saw one end is widened by 2 LSB on that side
while round < 3
  let pass = 0
  while pass < 7
    let k = 0
    while k < 2
      let trial = (lo[k] + hi[k])/2
      let name = comparator[k]
      alterparam lev$&name = $&trial
      let k = k + 1
    end
    reset
    save v(t1) v(t15)
    let const.ok = 0
* tmax of 1 ns, so that the output step does not cap the internal step
    tran 100p $&tstop 0 1n
    let const.ok = length(time)
    if const.ok < 10
      echo "error: a search pass failed"
      quit 1
    end
    let k = 0
    while k < 2
      let name = const.comparator[k]
      let read_at = const.read_edge[k]*tper + 0.75*tper
      meas tran decision find v(t$&name) at=$&read_at
      let trial = (const.lo[k] + const.hi[k])/2
      if decision > vhalf
        let const.hi[k] = trial
        let const.hi_seen[k] = 1
      else
        let const.lo[k] = trial
        let const.lo_seen[k] = 1
      end
      let k = k + 1
    end
    destroy all
    let pass = pass + 1
  end

  let unbracketed = 0
  let k = 0
  while k < 2
    if lo_seen[k] = 0
      let lo[k] = hi[k] - 2*lsb
      let unbracketed = unbracketed + 1
    end
    if hi_seen[k] = 0
      let hi[k] = lo[k] + 2*lsb
      let unbracketed = unbracketed + 1
    end
    let k = k + 1
  end
  if unbracketed = 0
    break
  end
  echo "widening $&unbracketed search ends"
  let round = round + 1
end

if unbracketed > 0
  echo "error: $&unbracketed end transitions not bracketed within 5 LSB of their ideal levels"
  quit 1
end

* the post script gives the gain and offset error from these two levels
let level1 = (lo[0] + hi[0])/2
let level15 = (lo[1] + hi[1])/2
echo "level 1 $&level1"
echo "level 15 $&level15"
let resolution_lsb = (hi[0] - lo[0])/lsb
echo "resolution_lsb = $&resolution_lsb"
.endc
.end
