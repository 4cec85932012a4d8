comparator slice alone, decisions at one lsb either side of transition 10
.include benches/fixture/slice_drive.spice
.param lsb={(vrefp-vrefn)/8}
.param tap10={vrefn+10*lsb/2} tap6={vrefn+6*lsb/2}
.csparam per={1/fclk}
.csparam vmid={vdd/2}
vdd vdd 0 {vdd}
vpd pd 0 0

* input alternates between +1 and -1 lsb about the transition, changing in auto-zero
vinp inp_src 0 pulse({vcm+(tap10-tap6)/2+lsb/2} {vcm+(tap10-tap6)/2-lsb/2} {1/fclk+0.5/fclk+0.5n} 100p 100p {1/fclk-100p} {2/fclk})
vinn inn_src 0 pulse({vcm-(tap10-tap6)/2-lsb/2} {vcm-(tap10-tap6)/2+lsb/2} {1/fclk+0.5/fclk+0.5n} 100p 100p {1/fclk-100p} {2/fclk})
rinp inp_src vinp 50
rinn inn_src vinn 50
vrefp refp_src 0 {tap10}
vrefn refn_src 0 {tap6}
rrefp refp_src refp 300
rrefn refn_src refn 300

xslice vdd 0 vinp vinn refp refn phi1 phi2 phi1eb stb ib pd t slice
xload t 0 cparasitic C=10f

.option method=gear reltol=1e-4
.save v(t) v(stb)
.control
let tstop = 6*per
tran 10p $&tstop
* decisions of cycles 2 to 5 read just before the next strobe; cycle 1 starts from power-up
compose expected values 1 0 1 0
let errors = 0
let k = 1
while k < 5
  let t_read = (k + 1)*per + 1.0n
  meas tran level find v(t) at=t_read
  if expected[k - 1] = 1
    if level < vmid
      let errors = errors + 1
    end
  else
    if level > vmid
      let errors = errors + 1
    end
  end
  let k = k + 1
end
* the decision on the sample of cycle 2 is a falling t
let t_from = 2*per
meas tran strobe_at when v(stb)=vmid rise=1 td=t_from
meas tran t_at when v(t)=vmid fall=1 td=t_from
let decision_ns = (t_at - strobe_at)*1e9
echo "sign_errors = $&errors"
echo "decision_ns = $&decision_ns"
.endc
.end
