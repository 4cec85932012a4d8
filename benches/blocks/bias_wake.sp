bias mirror currents, power-down state and wake
.include corner.spice
.include build/xschem/bias.spice

.param trel=10n
.option method=gear reltol=1e-4

* supplies, the bench's own parts on a supply of their own
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} {trel-50p} {vdd} {trel+50p} 0)
rpd pd_source pd 50
* pdb follows pd through the phase generator, about 0.1 ns later
vpdb pdb_source 0 pwl(0 0 {trel+50p} 0 {trel+150p} {vdd})
rpdb pdb_source pdb 50

* bench sink, kept biased in power-down
iref vbench sink_gate 50u
xmref sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmsink ibias sink_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1
xcpin ibias 0 cparasitic C=20f

xbias vdd 0 ibias pd pdb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 bias

* slice diodes
vm1 ib1 diode1 0
xmd1 diode1 diode1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm2 ib2 diode2 0
xmd2 diode2 diode2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm3 ib3 diode3 0
xmd3 diode3 diode3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm4 ib4 diode4 0
xmd4 diode4 diode4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm5 ib5 diode5 0
xmd5 diode5 diode5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm6 ib6 diode6 0
xmd6 diode6 diode6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm7 ib7 diode7 0
xmd7 diode7 diode7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm8 ib8 diode8 0
xmd8 diode8 diode8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm9 ib9 diode9 0
xmd9 diode9 diode9 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm10 ib10 diode10 0
xmd10 diode10 diode10 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm11 ib11 diode11 0
xmd11 diode11 diode11 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm12 ib12 diode12 0
xmd12 diode12 diode12 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm13 ib13 diode13 0
xmd13 diode13 diode13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm14 ib14 diode14 0
xmd14 diode14 diode14 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vm15 ib15 diode15 0
xmd15 diode15 diode15 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.save i(vvdd) v(ibias) v(xbias.gate) v(ib1) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
.tran 5p 30n

.control
run

* power-down state
meas tran pd_vdd_current_na avg i(vvdd) from=5n to=9.9n
let pd_vdd_current_na = -pd_vdd_current_na*1e9
meas tran pd_pin_v avg v(ibias) from=5n to=9.9n
meas tran pd_gate_v avg v(xbias.gate) from=5n to=9.9n
meas tran pd_ib1_na avg i(vm1) from=5n to=9.9n
let pd_ib1_na = pd_ib1_na*1e9
echo "pd_vdd_current_na = $&pd_vdd_current_na"
echo "pd_pin_v = $&pd_pin_v"
echo "pd_gate_v = $&pd_gate_v"
echo "pd_ib1_na = $&pd_ib1_na"

* settled currents
let ib_min = 1
let ib_max = 0
let ib_sum = 0
meas tran ib1 avg i(vm1) from=25n to=30n
let ib_min = min(ib_min, ib1)
let ib_max = max(ib_max, ib1)
let ib_sum = ib_sum + ib1
meas tran ib2 avg i(vm2) from=25n to=30n
let ib_min = min(ib_min, ib2)
let ib_max = max(ib_max, ib2)
let ib_sum = ib_sum + ib2
meas tran ib3 avg i(vm3) from=25n to=30n
let ib_min = min(ib_min, ib3)
let ib_max = max(ib_max, ib3)
let ib_sum = ib_sum + ib3
meas tran ib4 avg i(vm4) from=25n to=30n
let ib_min = min(ib_min, ib4)
let ib_max = max(ib_max, ib4)
let ib_sum = ib_sum + ib4
meas tran ib5 avg i(vm5) from=25n to=30n
let ib_min = min(ib_min, ib5)
let ib_max = max(ib_max, ib5)
let ib_sum = ib_sum + ib5
meas tran ib6 avg i(vm6) from=25n to=30n
let ib_min = min(ib_min, ib6)
let ib_max = max(ib_max, ib6)
let ib_sum = ib_sum + ib6
meas tran ib7 avg i(vm7) from=25n to=30n
let ib_min = min(ib_min, ib7)
let ib_max = max(ib_max, ib7)
let ib_sum = ib_sum + ib7
meas tran ib8 avg i(vm8) from=25n to=30n
let ib_min = min(ib_min, ib8)
let ib_max = max(ib_max, ib8)
let ib_sum = ib_sum + ib8
meas tran ib9 avg i(vm9) from=25n to=30n
let ib_min = min(ib_min, ib9)
let ib_max = max(ib_max, ib9)
let ib_sum = ib_sum + ib9
meas tran ib10 avg i(vm10) from=25n to=30n
let ib_min = min(ib_min, ib10)
let ib_max = max(ib_max, ib10)
let ib_sum = ib_sum + ib10
meas tran ib11 avg i(vm11) from=25n to=30n
let ib_min = min(ib_min, ib11)
let ib_max = max(ib_max, ib11)
let ib_sum = ib_sum + ib11
meas tran ib12 avg i(vm12) from=25n to=30n
let ib_min = min(ib_min, ib12)
let ib_max = max(ib_max, ib12)
let ib_sum = ib_sum + ib12
meas tran ib13 avg i(vm13) from=25n to=30n
let ib_min = min(ib_min, ib13)
let ib_max = max(ib_max, ib13)
let ib_sum = ib_sum + ib13
meas tran ib14 avg i(vm14) from=25n to=30n
let ib_min = min(ib_min, ib14)
let ib_max = max(ib_max, ib14)
let ib_sum = ib_sum + ib14
meas tran ib15 avg i(vm15) from=25n to=30n
let ib_min = min(ib_min, ib15)
let ib_max = max(ib_max, ib15)
let ib_sum = ib_sum + ib15
meas tran vdd_current avg i(vvdd) from=25n to=30n
meas tran pin_v avg v(ibias) from=25n to=30n
let ib_mean_ua = ib_sum/15*1e6
let ib_min_ua = ib_min*1e6
let ib_max_ua = ib_max*1e6
let supply_ua = -vdd_current*1e6
echo "ib_mean_ua = $&ib_mean_ua"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "supply_ua = $&supply_ua"
echo "pin_v = $&pin_v"

* wake, the last time ib1 leaves the 5% band
let final = ib1
let err = abs(i(vm1)/final - 1)
meas tran t_last_out when err=0.05 fall=last
let wake_ns = (t_last_out - 10n)*1e9
meas tran ib1_peak max i(vm1) from=10n to=30n
let ib1_peak_ratio = ib1_peak/final
echo "wake_ns = $&wake_ns"
echo "ib1_peak_ratio = $&ib1_peak_ratio"
.endc

.end
