slice offset search without mismatch
.include corner.spice
.include build/xschem/sampler.spice
.include build/xschem/preamp.spice
.include build/xschem/latch.spice
.param fclk=200e6 vrefp=0.40 vrefn=0.10 vcm=0.25
.option method=gear reltol=1e-4
.include spice/slice.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vperiod period 0 {1/fclk}

* phases through the driver resistance, 50% points after clk rises at t = 0, k x period
.param tr=80p
vphi1 phi1_src 0 pulse({vdd} 0 {0.25n-tr/2} {tr} {tr} {0.5/fclk+0.27n-0.25n-tr} {1/fclk})
vphi1eb phi1eb_src 0 pulse(0 {vdd} {0.15n-tr/2} {tr} {tr} {0.5/fclk+0.27n-0.15n-tr} {1/fclk})
vphi2 phi2_src 0 pulse(0 {vdd} {0.40n-tr/2} {tr} {tr} {0.5/fclk+0.15n-0.40n-tr} {1/fclk})
vstb stb_src 0 pulse(0 {vdd} {1.10n-tr/2} {tr} {tr} {0.5/fclk+0.15n-1.10n-tr} {1/fclk})
rphi1 phi1_src phi1 100
rphi1eb phi1eb_src phi1eb 100
rphi2 phi2_src phi2 100
rstb stb_src stb 100

* differential input about vcm, half on each side
vcommon common 0 {vcm}
vhalfp inp_src common dc 0
vhalfn common inn_src dc 0
rinp inp_src vinp 50
rinn inn_src vinn 50
vtap tap_src 0 {(vrefp+vrefn)/2}
rtap tap_src tap 300

* 10 ua from a pmos mirror
ibref nbias 0 10u
xmbd nbias nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmbo ib nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1

xslice vdd 0 vinp vinn tap tap phi1 phi2 phi1eb stb ib pd t slice
xload t 0 cparasitic C=10f

.save v(period) v(vdd) v(t) v(xslice.gp) v(xslice.gn) v(xslice.xpreamp.tail)
.control
* search state lives in the const plot, results of each run come back as variables
op
let period_op = v(period)
let vdd_op = v(vdd)
set period_s = "$&period_op"
set vdd_s = "$&vdd_op"
setplot const
let per = $period_s
let tstop = 2*per
let t_read = 2*per - 0.1n
let t_stored = per + 0.1n
let t_strobe = per + 1.06n
let vmid = $vdd_s/2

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
    alter vhalfp dc = half
    alter vhalfn dc = half
    tran 10p $&tstop
    meas tran t_out find v(t) at=$&const.t_read
    meas tran gp_strobe find v(xslice.gp) at=$&const.t_strobe
    meas tran gn_strobe find v(xslice.gn) at=$&const.t_strobe
    let gate_strobe = gp_strobe - gn_strobe
    set t_out_s = "$&t_out"
    set gate_s = "$&gate_strobe"
    setplot const
    let run = run + 1
    if run = 1
      let vd_first = vd
      let gate_first = $gate_s
    end
    if run = 2
      let vd_second = vd
      let gate_second = $gate_s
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
    alter vhalfp dc = half
    alter vhalfn dc = half
    tran 10p $&tstop
    meas tran t_out find v(t) at=$&const.t_read
    set t_out_s = "$&t_out"
    setplot const
    if $t_out_s > vmid
      let ends_ok = 0
    end
  end
  if hi = range
    let half = range/2
    alter vhalfp dc = half
    alter vhalfn dc = half
    tran 10p $&tstop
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
  alter vhalfp dc = half
  alter vhalfn dc = half
  tran 10p $&tstop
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
end
.endc
.end
