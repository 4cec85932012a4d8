core linearity, fifteen transitions found by bisection in one run
.include spice/slice.spice
.include spice/core.spice
.include benches/fixture/pins.spice

* trap with a 1 ns step limit at 200 MS/s, which moves no transition by more than one search step against
* gear at any corner; gear at 300 MS/s, where trap moved one by two steps
.csparam fast_clock={fclk > 2.5e8}
.csparam step_limit={fclk > 2.5e8 ? 100p : 1n}
* trap damped slightly (xmu 0.45 against 0.5), because undamped trap stopped with a time step too small at
* the strobe in some mismatch samples; the levels stay within one search step of undamped trap and of gear
.option xmu=0.45
* Newton's current tolerance 100 pA against the default 1 pA: at 1 pA some mismatch samples stopped with a
* time step too small while the latches decided, with trap and with gear alike; 100 pA for one 50 ps step
* is 0.07 uV on a 75 fF input capacitor, and the levels stay within one search step of those found at 1 pA
.option abstol=1e-10

.param tp={1/fclk}
.param lev1=0 lev2=0 lev3=0 lev4=0 lev5=0 lev6=0 lev7=0 lev8=0
.param lev9=0 lev10=0 lev11=0 lev12=0 lev13=0 lev14=0 lev15=0
.csparam lsb={(vrefp-vrefn)/8}
.csparam tper={1/fclk}
.csparam vhalf={vdd/2}
.csparam tstop={15.75/fclk+0.1n}

* cycle k holds comparator k's trial level; each step follows the previous sample
vinp_src vinp_drive 0 pwl(0 {vcm+lev1/2}
+ {1*tp+0.4n} {vcm+lev1/2} {1*tp+0.5n} {vcm+lev2/2}
+ {2*tp+0.4n} {vcm+lev2/2} {2*tp+0.5n} {vcm+lev3/2}
+ {3*tp+0.4n} {vcm+lev3/2} {3*tp+0.5n} {vcm+lev4/2}
+ {4*tp+0.4n} {vcm+lev4/2} {4*tp+0.5n} {vcm+lev5/2}
+ {5*tp+0.4n} {vcm+lev5/2} {5*tp+0.5n} {vcm+lev6/2}
+ {6*tp+0.4n} {vcm+lev6/2} {6*tp+0.5n} {vcm+lev7/2}
+ {7*tp+0.4n} {vcm+lev7/2} {7*tp+0.5n} {vcm+lev8/2}
+ {8*tp+0.4n} {vcm+lev8/2} {8*tp+0.5n} {vcm+lev9/2}
+ {9*tp+0.4n} {vcm+lev9/2} {9*tp+0.5n} {vcm+lev10/2}
+ {10*tp+0.4n} {vcm+lev10/2} {10*tp+0.5n} {vcm+lev11/2}
+ {11*tp+0.4n} {vcm+lev11/2} {11*tp+0.5n} {vcm+lev12/2}
+ {12*tp+0.4n} {vcm+lev12/2} {12*tp+0.5n} {vcm+lev13/2}
+ {13*tp+0.4n} {vcm+lev13/2} {13*tp+0.5n} {vcm+lev14/2}
+ {14*tp+0.4n} {vcm+lev14/2} {14*tp+0.5n} {vcm+lev15/2}
+ )
vinn_src vinn_drive 0 pwl(0 {vcm-lev1/2}
+ {1*tp+0.4n} {vcm-lev1/2} {1*tp+0.5n} {vcm-lev2/2}
+ {2*tp+0.4n} {vcm-lev2/2} {2*tp+0.5n} {vcm-lev3/2}
+ {3*tp+0.4n} {vcm-lev3/2} {3*tp+0.5n} {vcm-lev4/2}
+ {4*tp+0.4n} {vcm-lev4/2} {4*tp+0.5n} {vcm-lev5/2}
+ {5*tp+0.4n} {vcm-lev5/2} {5*tp+0.5n} {vcm-lev6/2}
+ {6*tp+0.4n} {vcm-lev6/2} {6*tp+0.5n} {vcm-lev7/2}
+ {7*tp+0.4n} {vcm-lev7/2} {7*tp+0.5n} {vcm-lev8/2}
+ {8*tp+0.4n} {vcm-lev8/2} {8*tp+0.5n} {vcm-lev9/2}
+ {9*tp+0.4n} {vcm-lev9/2} {9*tp+0.5n} {vcm-lev10/2}
+ {10*tp+0.4n} {vcm-lev10/2} {10*tp+0.5n} {vcm-lev11/2}
+ {11*tp+0.4n} {vcm-lev11/2} {11*tp+0.5n} {vcm-lev12/2}
+ {12*tp+0.4n} {vcm-lev12/2} {12*tp+0.5n} {vcm-lev13/2}
+ {13*tp+0.4n} {vcm-lev13/2} {13*tp+0.5n} {vcm-lev14/2}
+ {14*tp+0.4n} {vcm-lev14/2} {14*tp+0.5n} {vcm-lev15/2}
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

* window of each search, in volts of VINP - VINN, and whether each end was seen
let ideal = (vector(15) - 7)*lsb
let lo = ideal - 0.64*lsb
let hi = ideal + 0.64*lsb
let lo_seen = vector(15)*0
let hi_seen = vector(15)*0
let unbracketed = 15
let round = 0

* six passes resolve 0.02 LSB; a search that never saw one end is widened by 1.28 LSB on that side
while round < 3
  let pass = 0
  while pass < 6
    let k = 0
    while k < 15
      let trial = (lo[k] + hi[k])/2
      let name = k + 1
      alterparam lev$&name = $&trial
      let k = k + 1
    end
    reset
    if fast_clock
      option method=gear
    end
    save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
    let const.ok = 0
    tran 100p $&tstop 0 $&step_limit
    let const.ok = length(time)
    if const.ok < 10
      echo "error: a search pass failed"
      quit 1
    end
    let k = 0
    while k < 15
      let name = k + 1
      let read_at = name*tper + 0.75*tper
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
  while k < 15
    if lo_seen[k] = 0
      let lo[k] = hi[k] - 1.28*lsb
      let unbracketed = unbracketed + 1
    end
    if hi_seen[k] = 0
      let hi[k] = lo[k] + 1.28*lsb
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
  echo "error: $&unbracketed transitions not bracketed within 3.2 LSB of their ideal levels"
  quit 1
end

let k = 0
while k < 15
  let name = k + 1
  let level = (lo[k] + hi[k])/2
  echo "level $&name $&level"
  let k = k + 1
end
.endc
.end
