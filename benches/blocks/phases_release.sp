phases release of power-down at four phases of the clock
.include corner.spice
.include build/xschem/phases.spice

.param fclk=200e6 tcycle={1/fclk}
* every release lands before the clock edge at twhole, which is the first to pass whole
.param twhole=15n trel0=10.05n trel1={trel0+0.25*tcycle} trel2={trel0+0.5*tcycle} trel3={trel0+0.75*tcycle}
.option method=gear reltol=1e-4

* one clock, four copies of the block released 1.25 ns apart
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
vpd0 pd_source0 0 pwl(0 {vdd} {trel0-50p} {vdd} {trel0+50p} 0)
vpd1 pd_source1 0 pwl(0 {vdd} {trel1-50p} {vdd} {trel1+50p} 0)
vpd2 pd_source2 0 pwl(0 {vdd} {trel2-50p} {vdd} {trel2+50p} 0)
vpd3 pd_source3 0 pwl(0 {vdd} {trel3-50p} {vdd} {trel3+50p} 0)

.subckt phases_loaded vdd clk_source pd_source stb phi2 phi1
rclk clk_source clk 50
rpd pd_source pd 50
xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases
xcphi1 phi1 0 cparasitic C=100f
xcphi2 phi2 0 cparasitic C=100f
xcphi1eb phi1eb 0 cparasitic C=100f
xcstb stb 0 cparasitic C=100f
xcrclk rclk 0 cparasitic C=20f
xcrstb rstb 0 cparasitic C=20f
xcpdb pdb 0 cparasitic C=250f
.ends

xrelease0 vdd clk_source pd_source0 stb0 phi2_0 phi1_0 phases_loaded
xrelease1 vdd clk_source pd_source1 stb1 phi2_1 phi1_1 phases_loaded
xrelease2 vdd clk_source pd_source2 stb2 phi2_2 phi1_2 phases_loaded
xrelease3 vdd clk_source pd_source3 stb3 phi2_3 phi1_3 phases_loaded

.save v(stb0) v(stb1) v(stb2) v(stb3) v(phi2_0) v(phi2_1) v(phi2_2) v(phi2_3) v(phi1_0) v(phi1_1) v(phi1_2) v(phi1_3)
.tran 5p 27n

* a whole first pulse is as wide as a later one, and nothing moves before it
.meas tran stb_steady_width trig v(stb0) val='vdd/2' rise=1 td=20n targ v(stb0) val='vdd/2' fall=1 td=21.1n
.meas tran phi2_steady_width trig v(phi2_0) val='vdd/2' rise=1 td=20n targ v(phi2_0) val='vdd/2' fall=1 td=21.1n
.meas tran t_stb_first_0 when v(stb0)='vdd/2' rise=1 td={trel0}
.meas tran stb_first_after_whole_edge_0_ns param='(t_stb_first_0-twhole)*1e9'
.meas tran t_stb_first_1 when v(stb1)='vdd/2' rise=1 td={trel1}
.meas tran stb_first_after_whole_edge_1_ns param='(t_stb_first_1-twhole)*1e9'
.meas tran t_stb_first_2 when v(stb2)='vdd/2' rise=1 td={trel2}
.meas tran stb_first_after_whole_edge_2_ns param='(t_stb_first_2-twhole)*1e9'
.meas tran t_stb_first_3 when v(stb3)='vdd/2' rise=1 td={trel3}
.meas tran stb_first_after_whole_edge_3_ns param='(t_stb_first_3-twhole)*1e9'
.meas tran stb_width_0 trig v(stb0) val='vdd/2' rise=1 td={trel0} targ v(stb0) val='vdd/2' fall=1 td={trel0}
.meas tran stb_width_1 trig v(stb1) val='vdd/2' rise=1 td={trel1} targ v(stb1) val='vdd/2' fall=1 td={trel1}
.meas tran stb_width_2 trig v(stb2) val='vdd/2' rise=1 td={trel2} targ v(stb2) val='vdd/2' fall=1 td={trel2}
.meas tran stb_width_3 trig v(stb3) val='vdd/2' rise=1 td={trel3} targ v(stb3) val='vdd/2' fall=1 td={trel3}
.meas tran phi2_width_0 trig v(phi2_0) val='vdd/2' rise=1 td={trel0} targ v(phi2_0) val='vdd/2' fall=1 td={trel0}
.meas tran phi2_width_1 trig v(phi2_1) val='vdd/2' rise=1 td={trel1} targ v(phi2_1) val='vdd/2' fall=1 td={trel1}
.meas tran phi2_width_2 trig v(phi2_2) val='vdd/2' rise=1 td={trel2} targ v(phi2_2) val='vdd/2' fall=1 td={trel2}
.meas tran phi2_width_3 trig v(phi2_3) val='vdd/2' rise=1 td={trel3} targ v(phi2_3) val='vdd/2' fall=1 td={trel3}
.meas tran stb_peak_before_0 max v(stb0) from=0 to={twhole}
.meas tran stb_peak_before_1 max v(stb1) from=0 to={twhole}
.meas tran stb_peak_before_2 max v(stb2) from=0 to={twhole}
.meas tran stb_peak_before_3 max v(stb3) from=0 to={twhole}
.meas tran phi2_peak_before_0 max v(phi2_0) from=0 to={twhole}
.meas tran phi2_peak_before_1 max v(phi2_1) from=0 to={twhole}
.meas tran phi2_peak_before_2 max v(phi2_2) from=0 to={twhole}
.meas tran phi2_peak_before_3 max v(phi2_3) from=0 to={twhole}
.meas tran phi1_low_before_0 min v(phi1_0) from=0 to={twhole}
.meas tran phi1_low_before_1 min v(phi1_1) from=0 to={twhole}
.meas tran phi1_low_before_2 min v(phi1_2) from=0 to={twhole}
.meas tran phi1_low_before_3 min v(phi1_3) from=0 to={twhole}

.end
