ladder taps on their pins against the ideal division of the references, EN high
.include build/xschem/ladder.spice
* the figure is tens of microvolts on 0.4 V, below the default tolerance
.option method=gear reltol=1e-4
.csparam vrefp={vrefp}
.csparam vrefn={vrefn}

* references through 5 ohm, enable through 50 ohm as from the phase generator
vvrefp vrefp_source 0 {vrefp}
rvrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 {vrefn}
rvrefn vrefn_source vrefn 5
ven en_source 0 pwl(0 0 0.95n 0 1.05n {vdd})
ren en_source en 50

xladder vrefp vrefn en 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* two comparator ladder switches per tap, open, with their far plates held at the input's
* common mode through the input switches
vcommon common 0 {vcm}
.subckt tap_load tap common
xm1 tap 0 far1 0 sg13_lv_nmos w=6u l=0.13u ng=3
xc1 far1 0 cap_cmim w=7u l=7u
rin1 far1 common 1k
xm2 tap 0 far2 0 sg13_lv_nmos w=6u l=0.13u ng=3
xc2 far2 0 cap_cmim w=7u l=7u
rin2 far2 common 1k
.ends
xload1 t1 common tap_load
xload2 t2 common tap_load
xload3 t3 common tap_load
xload4 t4 common tap_load
xload5 t5 common tap_load
xload6 t6 common tap_load
xload7 t7 common tap_load
xload8 t8 common tap_load
xload9 t9 common tap_load
xload10 t10 common tap_load
xload11 t11 common tap_load
xload12 t12 common tap_load
xload13 t13 common tap_load
xload14 t14 common tap_load
xload15 t15 common tap_load

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.tran 5p 4n

.control
run
let tap_error_mv = 0
let worst_tap = 0
let wake_ns = 0
let k = 1
while k <= 15
  meas tran level avg v(t$&k) from=3n to=4n
  let error = (level - vrefn - k*(vrefp - vrefn)/16)*1e3
  if abs(error) > tap_error_mv
    let tap_error_mv = abs(error)
    let worst_tap = k
  end
  * settled within 0.1 lsb of its own level
  let distance = abs(v(t$&k) - level)
  meas tran settled when distance=3.75m fall=last
  if settled - 1n > wake_ns
    let wake_ns = settled - 1n
  end
  let k = k + 1
end
let wake_ns = wake_ns*1e9
echo "tap_error_mv = $&tap_error_mv"
echo "worst_tap = $&worst_tap"
echo "wake_ns = $&wake_ns"
.endc
.end
