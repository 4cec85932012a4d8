ladder taps, resistance, wake from en and power-down current
.include corner.spice
.include build/xschem/ladder.spice

.param ten=5n
.option method=gear reltol=1e-4

* references through 5 ohm, enable from the phase generator's side
vvrefp vrefp_source 0 0.40
rvrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 0.10
rvrefn vrefn_source vrefn 5
ven en_source 0 pwl(0 0 {ten-50p} 0 {ten+50p} {vdd})
ren en_source en 50

xladder vrefp vrefn en 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* two comparator ladder switches per tap, off while phi2 is low, and the tap wire
.subckt tap_load tap
xm1 tap 0 far1 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
xc1 far1 0 cap_cmim w=5.77u l=5.77u
xm2 tap 0 far2 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
xc2 far2 0 cap_cmim w=5.77u l=5.77u
xw tap 0 cparasitic C=8f
.ends
xload1 t1 tap_load
xload2 t2 tap_load
xload3 t3 tap_load
xload4 t4 tap_load
xload5 t5 tap_load
xload6 t6 tap_load
xload7 t7 tap_load
xload8 t8 tap_load
xload9 t9 tap_load
xload10 t10 tap_load
xload11 t11 tap_load
xload12 t12 tap_load
xload13 t13 tap_load
xload14 t14 tap_load
xload15 t15 tap_load

.save v(vrefp) v(vrefn) v(xladder.bottom) i(vvrefp) i(vvrefn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.tran 2p 10n

.control
run

* power-down current from both references
meas tran pd_vrefp avg i(vvrefp) from=2n to=4.9n
meas tran pd_vrefn avg i(vvrefn) from=2n to=4.9n
let pd_vrefp_na = -pd_vrefp*1e9
let pd_vrefn_na = -pd_vrefn*1e9
let pd_total_na = abs(pd_vrefp_na) + abs(pd_vrefn_na)
echo "pd_vrefp_na = $&pd_vrefp_na"
echo "pd_vrefn_na = $&pd_vrefn_na"
echo "pd_total_na = $&pd_total_na"

* settled string
meas tran vp avg v(vrefp) from=9n to=10n
meas tran vn avg v(vrefn) from=9n to=10n
meas tran vb avg v(xladder.bottom) from=9n to=10n
meas tran ip avg i(vvrefp) from=9n to=10n
let ladder_ohm = (vp - vn)/(-ip)
let switch_ohm = (vb - vn)/(-ip)
let switch_percent = 100*switch_ohm/ladder_ohm
echo "ladder_ohm = $&ladder_ohm"
echo "switch_ohm = $&switch_ohm"
echo "switch_percent = $&switch_percent"

* tap error against the pins and against the ideal 18.75 mV steps, worst over the taps
let tap_err_mv = 0
let tap_abs_err_mv = 0
let wake_ns = 0
meas tran v1 avg v(t1) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v1 - vn - 1*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v1 - 0.1 - 1*0.01875)*1e3)
let e1 = abs(v(t1) - v1)
meas tran x1 when e1=3.75m fall=last
let wake_ns = max(wake_ns, (x1 - 5n)*1e9)
meas tran v2 avg v(t2) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v2 - vn - 2*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v2 - 0.1 - 2*0.01875)*1e3)
let e2 = abs(v(t2) - v2)
meas tran x2 when e2=3.75m fall=last
let wake_ns = max(wake_ns, (x2 - 5n)*1e9)
meas tran v3 avg v(t3) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v3 - vn - 3*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v3 - 0.1 - 3*0.01875)*1e3)
let e3 = abs(v(t3) - v3)
meas tran x3 when e3=3.75m fall=last
let wake_ns = max(wake_ns, (x3 - 5n)*1e9)
meas tran v4 avg v(t4) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v4 - vn - 4*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v4 - 0.1 - 4*0.01875)*1e3)
let e4 = abs(v(t4) - v4)
meas tran x4 when e4=3.75m fall=last
let wake_ns = max(wake_ns, (x4 - 5n)*1e9)
meas tran v5 avg v(t5) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v5 - vn - 5*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v5 - 0.1 - 5*0.01875)*1e3)
let e5 = abs(v(t5) - v5)
meas tran x5 when e5=3.75m fall=last
let wake_ns = max(wake_ns, (x5 - 5n)*1e9)
meas tran v6 avg v(t6) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v6 - vn - 6*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v6 - 0.1 - 6*0.01875)*1e3)
let e6 = abs(v(t6) - v6)
meas tran x6 when e6=3.75m fall=last
let wake_ns = max(wake_ns, (x6 - 5n)*1e9)
meas tran v7 avg v(t7) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v7 - vn - 7*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v7 - 0.1 - 7*0.01875)*1e3)
let e7 = abs(v(t7) - v7)
meas tran x7 when e7=3.75m fall=last
let wake_ns = max(wake_ns, (x7 - 5n)*1e9)
meas tran v8 avg v(t8) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v8 - vn - 8*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v8 - 0.1 - 8*0.01875)*1e3)
let e8 = abs(v(t8) - v8)
meas tran x8 when e8=3.75m fall=last
let wake_ns = max(wake_ns, (x8 - 5n)*1e9)
meas tran v9 avg v(t9) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v9 - vn - 9*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v9 - 0.1 - 9*0.01875)*1e3)
let e9 = abs(v(t9) - v9)
meas tran x9 when e9=3.75m fall=last
let wake_ns = max(wake_ns, (x9 - 5n)*1e9)
meas tran v10 avg v(t10) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v10 - vn - 10*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v10 - 0.1 - 10*0.01875)*1e3)
let e10 = abs(v(t10) - v10)
meas tran x10 when e10=3.75m fall=last
let wake_ns = max(wake_ns, (x10 - 5n)*1e9)
meas tran v11 avg v(t11) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v11 - vn - 11*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v11 - 0.1 - 11*0.01875)*1e3)
let e11 = abs(v(t11) - v11)
meas tran x11 when e11=3.75m fall=last
let wake_ns = max(wake_ns, (x11 - 5n)*1e9)
meas tran v12 avg v(t12) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v12 - vn - 12*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v12 - 0.1 - 12*0.01875)*1e3)
let e12 = abs(v(t12) - v12)
meas tran x12 when e12=3.75m fall=last
let wake_ns = max(wake_ns, (x12 - 5n)*1e9)
meas tran v13 avg v(t13) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v13 - vn - 13*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v13 - 0.1 - 13*0.01875)*1e3)
let e13 = abs(v(t13) - v13)
meas tran x13 when e13=3.75m fall=last
let wake_ns = max(wake_ns, (x13 - 5n)*1e9)
meas tran v14 avg v(t14) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v14 - vn - 14*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v14 - 0.1 - 14*0.01875)*1e3)
let e14 = abs(v(t14) - v14)
meas tran x14 when e14=3.75m fall=last
let wake_ns = max(wake_ns, (x14 - 5n)*1e9)
meas tran v15 avg v(t15) from=9n to=10n
let tap_err_mv = max(tap_err_mv, abs(v15 - vn - 15*(vp - vn)/16)*1e3)
let tap_abs_err_mv = max(tap_abs_err_mv, abs(v15 - 0.1 - 15*0.01875)*1e3)
let e15 = abs(v(t15) - v15)
meas tran x15 when e15=3.75m fall=last
let wake_ns = max(wake_ns, (x15 - 5n)*1e9)
echo "tap_err_mv = $&tap_err_mv"
echo "tap_abs_err_mv = $&tap_abs_err_mv"
echo "t1_v = $&v1"
echo "t8_v = $&v8"
echo "t15_v = $&v15"
echo "wake_ns = $&wake_ns"
.endc

.end
