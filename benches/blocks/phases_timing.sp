phases timing table and switching power
.include corner.spice
.include build/xschem/phases.spice

.param fclk=200e6 tcycle={1/fclk} tref={4/fclk}
.option method=gear reltol=1e-4

* supply, clock and power-down
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
rpd pd_source pd 50

xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases

* slice, encoder, ladder and bias loads
xcphi1 phi1 0 cparasitic C=100f
xcphi2 phi2 0 cparasitic C=100f
xcphi1eb phi1eb 0 cparasitic C=100f
xcstb stb 0 cparasitic C=100f
xcrclk rclk 0 cparasitic C=20f
xcrstb rstb 0 cparasitic C=20f
xcpdb pdb 0 cparasitic C=250f

.save v(clk) v(phi1) v(phi2) v(phi1eb) v(stb) v(rclk) i(vvdd)
.tran 5p {tref+1.2*tcycle}

* edges of the fifth cycle, one cycle after release
.meas tran t_rise when v(clk)='vdd/2' rise=1 td={tref}
.meas tran t_fall when v(clk)='vdd/2' fall=1 td={tref}
.meas tran t_phi1eb_rise when v(phi1eb)='vdd/2' rise=1 td={tref}
.meas tran t_phi1_fall when v(phi1)='vdd/2' fall=1 td={tref}
.meas tran t_phi2_rise when v(phi2)='vdd/2' rise=1 td={tref}
.meas tran t_stb_rise when v(stb)='vdd/2' rise=1 td={tref}
.meas tran t_rclk_rise when v(rclk)='vdd/2' rise=1 td={tref}
.meas tran t_stb_fall when v(stb)='vdd/2' fall=1 td={tref}
.meas tran t_phi2_fall when v(phi2)='vdd/2' fall=1 td={tref}
.meas tran t_phi1_rise when v(phi1)='vdd/2' rise=1 td={tref}
.meas tran t_phi1eb_fall when v(phi1eb)='vdd/2' fall=1 td={tref}

.meas tran phi1eb_rise_ns param='(t_phi1eb_rise-t_rise)*1e9'
.meas tran phi1_fall_ns param='(t_phi1_fall-t_rise)*1e9'
.meas tran phi2_rise_ns param='(t_phi2_rise-t_rise)*1e9'
.meas tran stb_rise_ns param='(t_stb_rise-t_rise)*1e9'
.meas tran rclk_rise_ns param='(t_rclk_rise-t_rise)*1e9'
.meas tran stb_fall_after_clk_fall_ns param='(t_stb_fall-t_fall)*1e9'
.meas tran phi2_fall_after_clk_fall_ns param='(t_phi2_fall-t_fall)*1e9'
.meas tran phi1_rise_after_phi2_fall_ps param='(t_phi1_rise-t_phi2_fall)*1e12'
.meas tran phi1eb_fall_after_phi2_fall_ps param='(t_phi1eb_fall-t_phi2_fall)*1e12'
.meas tran phi2_rise_after_phi1_fall_ps param='(t_phi2_rise-t_phi1_fall)*1e12'

* power over three whole cycles
.meas tran vdd_current avg i(vvdd) from={tref-3*tcycle} to={tref}
.meas tran power_uw param='-vdd_current*vdd*1e6'

.end
