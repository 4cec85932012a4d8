bias mirror alone, wake of the fifteen outputs from the dc power-down state
.option method=gear reltol=1e-4
.param trel=10n
.csparam trel={trel}

* the bench's parts on a supply of their own
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* pd released at trel through 50 ohm, pdb about 0.1 ns later as the phase generator gives it
vpd pd_source 0 pwl(0 {vdd} {trel-50p} {vdd} {trel+50p} 0)
rpd pd_source pd 50
vpdb pdb_source 0 pwl(0 0 {trel+50p} 0 {trel+150p} {vdd})
rpdb pdb_source pdb 50

* pin fed by a kit nmos sink, biased through power-down, as the converter benches feed it
iref vddb sink_gate 50u
xsink_ref sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=1u ng=2
vpin ibias sink_drain 0
xsink sink_drain sink_gate 0 0 sg13_lv_nmos w=4u l=1u ng=2
xwire_pin ibias 0 cparasitic C=20f

xbias vdd 0 ibias pd pdb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 bias

* each output into a copy of the slice's bias node: the 0.5/0.5 diode on its 0.5/0.13 mirror device,
* the tail device's gate with its drain held at the tail's level, the power-down clamp, and 30 fF for
* the slice's extracted bias line
vtail tail 0 0.1
vm1 ib1 d1 0
xdiode1 d1 d1 c1 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy1 c1 d1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail1 tail d1 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp1 d1 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire1 d1 0 cparasitic C=30f
vm2 ib2 d2 0
xdiode2 d2 d2 c2 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy2 c2 d2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail2 tail d2 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp2 d2 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire2 d2 0 cparasitic C=30f
vm3 ib3 d3 0
xdiode3 d3 d3 c3 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy3 c3 d3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail3 tail d3 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp3 d3 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire3 d3 0 cparasitic C=30f
vm4 ib4 d4 0
xdiode4 d4 d4 c4 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy4 c4 d4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail4 tail d4 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp4 d4 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire4 d4 0 cparasitic C=30f
vm5 ib5 d5 0
xdiode5 d5 d5 c5 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy5 c5 d5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail5 tail d5 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp5 d5 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire5 d5 0 cparasitic C=30f
vm6 ib6 d6 0
xdiode6 d6 d6 c6 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy6 c6 d6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail6 tail d6 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp6 d6 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire6 d6 0 cparasitic C=30f
vm7 ib7 d7 0
xdiode7 d7 d7 c7 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy7 c7 d7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail7 tail d7 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp7 d7 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire7 d7 0 cparasitic C=30f
vm8 ib8 d8 0
xdiode8 d8 d8 c8 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy8 c8 d8 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail8 tail d8 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp8 d8 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire8 d8 0 cparasitic C=30f
vm9 ib9 d9 0
xdiode9 d9 d9 c9 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy9 c9 d9 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail9 tail d9 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp9 d9 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire9 d9 0 cparasitic C=30f
vm10 ib10 d10 0
xdiode10 d10 d10 c10 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy10 c10 d10 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail10 tail d10 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp10 d10 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire10 d10 0 cparasitic C=30f
vm11 ib11 d11 0
xdiode11 d11 d11 c11 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy11 c11 d11 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail11 tail d11 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp11 d11 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire11 d11 0 cparasitic C=30f
vm12 ib12 d12 0
xdiode12 d12 d12 c12 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy12 c12 d12 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail12 tail d12 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp12 d12 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire12 d12 0 cparasitic C=30f
vm13 ib13 d13 0
xdiode13 d13 d13 c13 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy13 c13 d13 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail13 tail d13 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp13 d13 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire13 d13 0 cparasitic C=30f
vm14 ib14 d14 0
xdiode14 d14 d14 c14 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy14 c14 d14 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail14 tail d14 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp14 d14 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire14 d14 0 cparasitic C=30f
vm15 ib15 d15 0
xdiode15 d15 d15 c15 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xcopy15 c15 d15 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail15 tail d15 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=7
xclamp15 d15 pd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xwire15 d15 0 cparasitic C=30f

.save v(xbias.gate) i(vpin) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)
.tran 5p 30n

.control
run

* settled currents
let total = 0
let low = 1
let high = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran settled$k avg i(vm$k) from=25n to=30n
  let total = total + settled$k
  let low = min(low, settled$k)
  let high = max(high, settled$k)
end
let mean = total/15
meas tran pin avg i(vpin) from=25n to=30n
let mean_ua = mean*1e6
let pin_ua = pin*1e6
let ratio_error_pct = (5*mean/pin - 1)*100
let ib_spread_pct = max(high/mean - 1, 1 - low/mean)*100
echo "mean_ua = $&mean_ua"
echo "pin_ua = $&pin_ua"
echo "ratio_error_pct = $&ratio_error_pct"
echo "ib_spread_pct = $&ib_spread_pct"

* wake: the last time any output leaves 5% of the settled mean; an output that never
* enters the band counts as the whole run after the release
let stop = 30n
let wake = 0
let slowest = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error$k = abs(i(vm$k)/mean - 1)
  let final = abs(settled$k/mean - 1)
  if final > 0.05
    let out_at = stop
  else
    meas tran last_out$k when error$k=0.05 fall=last
    let out_at = last_out$k
  end
  if out_at - trel > wake
    let wake = out_at - trel
    let slowest = $k
  end
end
let wake_ns = wake*1e9
meas tran gate_v avg v(xbias.gate) from=25n to=30n
echo "gate_v = $&gate_v"
echo "slowest_output = $&slowest"
echo "wake_ns = $&wake_ns"
.endc
.end
