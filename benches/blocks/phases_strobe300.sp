phases strobe margin at 300 MS/s
.include corner.spice
.include build/xschem/phases.spice

.param fclk=300e6 tcycle={1/fclk} tref={6/fclk}
.option method=gear reltol=1e-4

* supply, clock and power-down
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rpd pd_source pd 50

xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases

* loads
xcphi1 phi1 0 cparasitic C=100f
xcphi2 phi2 0 cparasitic C=100f
xcphi1eb phi1eb 0 cparasitic C=100f
xcstb stb 0 cparasitic C=100f
xcrclk rclk 0 cparasitic C=20f
xcrstb rstb 0 cparasitic C=20f
xcpdb pdb 0 cparasitic C=250f

.save v(clk) v(stb) v(phi2)
.tran 5p {tref+tcycle}

.meas tran t_rise when v(clk)='vdd/2' rise=1 td={tref}
.meas tran t_fall when v(clk)='vdd/2' fall=1 td={tref}
.meas tran t_phi2_rise when v(phi2)='vdd/2' rise=1 td={tref}
.meas tran t_stb_rise when v(stb)='vdd/2' rise=1 td={tref}
.meas tran stb_rise_ns param='(t_stb_rise-t_rise)*1e9'
.meas tran stb_before_clk_fall_ns param='(t_fall-t_stb_rise)*1e9'
.meas tran stb_after_phi2_rise_ns param='(t_stb_rise-t_phi2_rise)*1e9'

.end
