phases alone driving the column's lumped line loads, non-overlap from PHI2's fall to PHI1's rise
.include build/xschem/phases.spice
.include benches/fixture/pins.spice

* column loads: fifteen times one slice's load on each line, wiring and gates together, from
* benches/blocks/slice_loads.sp (make block BENCH=slice_loads) at typ on the extraction of the slice as a
* tile of the row (per slice 32.2, 23.1, 13.1, 24.1 and 7.0 fF, of which 11.6, 9.4, 9.9, 12.1 and 5.7 fF wiring)
.param c_phi1=483f c_phi2=347f c_phi1eb=197f c_stb=361f c_pdc=105f
* encoder clock and clear
.param c_rclk=15f c_rstb=15f

.param tcycle={1/fclk} tref={4/fclk}
.option method=gear reltol=1e-4

* power-down released while clk is high
vpd_in pd_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases
xcphi1 phi1 0 cparasitic C={c_phi1}
xcphi2 phi2 0 cparasitic C={c_phi2}
xcphi1eb phi1eb 0 cparasitic C={c_phi1eb}
xcstb stb 0 cparasitic C={c_stb}
xcpdc pdc 0 cparasitic C={c_pdc}
xcrclk rclk 0 cparasitic C={c_rclk}
xcrstb rstb 0 cparasitic C={c_rstb}

.save v(clk) v(phi1) v(phi2) v(phi1eb) v(stb) v(rclk)
.tran 5p {tref+1.2*tcycle}

* edges of the cycle that starts at tref, three cycles after release
.meas tran t_rise when v(clk)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_fall when v(clk)='vdd/2' fall=1 td={tref-0.25*tcycle}
.meas tran t_phi1eb_rise when v(phi1eb)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_phi1_fall when v(phi1)='vdd/2' fall=1 td={tref-0.25*tcycle}
.meas tran t_phi2_rise when v(phi2)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_stb_rise when v(stb)='vdd/2' rise=1 td={tref-0.25*tcycle}
.meas tran t_phi2_fall when v(phi2)='vdd/2' fall=1 td={tref+0.25*tcycle}
.meas tran t_phi1_rise when v(phi1)='vdd/2' rise=1 td={tref+0.25*tcycle}
.meas tran t_phi1eb_fall when v(phi1eb)='vdd/2' fall=1 td={tref+0.25*tcycle}

.meas tran phi1_rise_after_phi2_fall_ps param='(t_phi1_rise-t_phi2_fall)*1e12'
.meas tran phi1_fall_after_phi2_rise_ps param='(t_phi1_fall-t_phi2_rise)*1e12'
.meas tran phi1eb_rise_ns param='(t_phi1eb_rise-t_rise)*1e9'
.meas tran phi2_rise_ns param='(t_phi2_rise-t_rise)*1e9'
.meas tran phi1_fall_ns param='(t_phi1_fall-t_rise)*1e9'
.meas tran stb_rise_ns param='(t_stb_rise-t_rise)*1e9'
.meas tran phi2_fall_ns param='(t_phi2_fall-t_fall)*1e9'
.meas tran phi1eb_fall_ns param='(t_phi1eb_fall-t_fall)*1e9'
.meas tran phi1_rise_ns param='(t_phi1_rise-t_fall)*1e9'

.end
