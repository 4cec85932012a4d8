phases timing table on the column's own loads
.include corner.spice
.include build/extracted/slice.spice
.include build/extracted/ladder.spice
.include build/extracted/bias.spice
.include build/extracted/phases.spice
.include spice/core.spice

.param fclk=200e6 vrefp=0.40 vrefn=0.10 vcm=0.25
.param tcycle={1/fclk} tref={5/fclk} lsb={(vrefp-vrefn)/8}
.option method=gear klu reltol=1e-4

* supply, references, bias sink and clock as the converter benches drive them
.include sg13g2_stdcell.spice
.include benches/fixture/pins.spice

* power-down released while clk is high, as in phases_timing
vpd_in pd_in 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)

* code 8 centre, held
vinp_src vinp_drive 0 {vcm+0.5*lsb/2}
vinn_src vinn_drive 0 {vcm-0.5*lsb/2}
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50

xcore vdd 0 vinp vinn vrefp vrefn ibias clk pd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rclk rstb core

* encoder inputs, clock and clear
xct1 t1 0 cparasitic C=10f
xct2 t2 0 cparasitic C=10f
xct3 t3 0 cparasitic C=10f
xct4 t4 0 cparasitic C=10f
xct5 t5 0 cparasitic C=10f
xct6 t6 0 cparasitic C=10f
xct7 t7 0 cparasitic C=10f
xct8 t8 0 cparasitic C=10f
xct9 t9 0 cparasitic C=10f
xct10 t10 0 cparasitic C=10f
xct11 t11 0 cparasitic C=10f
xct12 t12 0 cparasitic C=10f
xct13 t13 0 cparasitic C=10f
xct14 t14 0 cparasitic C=10f
xct15 t15 0 cparasitic C=10f
xcrclk rclk 0 cparasitic C=15f
xcrstb rstb 0 cparasitic C=15f

.save v(clk) v(xcore.phi1) v(xcore.phi2) v(xcore.phi1eb) v(xcore.stb) v(rclk) v(rstb) v(xcore.pdb)
.tran 5p {tref+1.2*tcycle}

* edges of the cycle that starts at tref, four cycles after release
.meas tran t_rise when v(clk)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_fall when v(clk)='vdd/2' fall=1 td={tref-0.25*tcycle}
.meas tran t_phi1eb_rise when v(xcore.phi1eb)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_phi1_fall when v(xcore.phi1)='vdd/2' fall=1 td={tref-0.25*tcycle}
.meas tran t_phi2_rise when v(xcore.phi2)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_stb_rise when v(xcore.stb)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_rclk_rise when v(rclk)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_phi2_fall when v(xcore.phi2)='vdd/2' fall=1 td={tref+0.25*tcycle}
.meas tran t_stb_fall when v(xcore.stb)='vdd/2' fall=1 td={tref+0.25*tcycle}
.meas tran t_phi1_rise when v(xcore.phi1)='vdd/2' rise=1 td={tref+0.25*tcycle}
.meas tran t_phi1eb_fall when v(xcore.phi1eb)='vdd/2' fall=1 td={tref+0.25*tcycle}

* after the rise of clk
.meas tran phi1eb_rise_ns param='(t_phi1eb_rise-t_rise)*1e9'
.meas tran phi1_fall_ns param='(t_phi1_fall-t_rise)*1e9'
.meas tran phi2_rise_ns param='(t_phi2_rise-t_rise)*1e9'
.meas tran stb_rise_ns param='(t_stb_rise-t_rise)*1e9'
.meas tran rclk_rise_ns param='(t_rclk_rise-t_rise)*1e9'

* after the fall of clk
.meas tran phi2_fall_ns param='(t_phi2_fall-t_fall)*1e9'
.meas tran stb_fall_ns param='(t_stb_fall-t_fall)*1e9'
.meas tran phi1_rise_ns param='(t_phi1_rise-t_fall)*1e9'
.meas tran phi1eb_fall_ns param='(t_phi1eb_fall-t_fall)*1e9'

* gaps between the phases
.meas tran phi1_fall_after_phi1eb_rise_ps param='(t_phi1_fall-t_phi1eb_rise)*1e12'
.meas tran phi2_rise_after_phi1_fall_ps param='(t_phi2_rise-t_phi1_fall)*1e12'
.meas tran phi1_rise_after_phi2_fall_ps param='(t_phi1_rise-t_phi2_fall)*1e12'
.meas tran phi1eb_fall_after_phi2_fall_ps param='(t_phi1eb_fall-t_phi2_fall)*1e12'

* strobe against the fall of clk at 300 MS/s
.meas tran stb_before_clk_fall_300_ns param='0.5/300e6*1e9-stb_rise_ns'

.end
