three abutted slices on transitions 9, 10 and 11, the middle one switching every cycle beside two that hold
* the row shares VINP, VINN and the phase lines, so the middle slice's sampling and decision reach its
* neighbours through the shared lines and the seams; each neighbour decides half an LSB from its transition
.include benches/fixture/slice_drive.spice
.param lsb={(vrefp-vrefn)/8}
.param tap5={vrefn+5*lsb/2} tap6={vrefn+6*lsb/2} tap7={vrefn+7*lsb/2}
.param tap9={vrefn+9*lsb/2} tap10={vrefn+10*lsb/2} tap11={vrefn+11*lsb/2}
.csparam per={1/fclk}
.csparam vmid={vdd/2}
vdd vdd 0 {vdd}
vpd pd 0 0

* differential input 2.5 and 1.5 lsb in turn, half an lsb either side of transition 10, changing in auto-zero
vinp inp_src 0 pulse({vcm+1.25*lsb} {vcm+0.75*lsb} {1/fclk+0.5/fclk+0.5n} 100p 100p {1/fclk-100p} {2/fclk})
vinn inn_src 0 pulse({vcm-1.25*lsb} {vcm-0.75*lsb} {1/fclk+0.5/fclk+0.5n} 100p 100p {1/fclk-100p} {2/fclk})
rinp inp_src vinp 50
rinn inn_src vinn 50

* each slice's taps through the ladder's 300 ohm, slice k between tap k and tap 16-k
vrefp9 refp9_src 0 {tap9}
vrefn9 refn9_src 0 {tap7}
vrefp10 refp10_src 0 {tap10}
vrefn10 refn10_src 0 {tap6}
vrefp11 refp11_src 0 {tap11}
vrefn11 refn11_src 0 {tap5}
rrefp9 refp9_src refp9 300
rrefn9 refn9_src refn9 300
rrefp10 refp10_src refp10 300
rrefn10 refn10_src refn10 300
rrefp11 refp11_src refp11 300
rrefn11 refn11_src refn11 300

* the fixture's mirror feeds the first slice, two more outputs of it the others
xmbo10 ib10 nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmbo11 ib11 nbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1

xrow vdd 0 stb pd phi1eb vinp vinn phi1 phi2 refp9 refn9 ib t9 refp10 refn10 ib10 t10 refp11 refn11 ib11 t11 slice_row
xload9 t9 0 cparasitic C=10f
xload10 t10 0 cparasitic C=10f
xload11 t11 0 cparasitic C=10f

.option method=gear reltol=1e-4
.save v(t9) v(t10) v(t11)
.control
let tstop = 6*per
tran 10p $&tstop
* decisions of cycles 2 to 5 read just before the next strobe; cycle 1 starts from power-up
compose middle values 1 0 1 0
let errors = 0
let k = 1
while k < 5
  let t_read = (k + 1)*per + 1.0n
  meas tran level9 find v(t9) at=t_read
  meas tran level10 find v(t10) at=t_read
  meas tran level11 find v(t11) at=t_read
  if level9 < vmid
    let errors = errors + 1
  end
  if level11 > vmid
    let errors = errors + 1
  end
  if middle[k - 1] = 1
    if level10 < vmid
      let errors = errors + 1
    end
  else
    if level10 > vmid
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "sign_errors = $&errors"
.endc
.end
