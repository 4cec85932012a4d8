phases supply current in power-down with the clock running
.include corner.spice
.include build/xschem/phases.spice

.param fclk=200e6
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_source clk 50
vpd pd 0 {vdd}

xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases

* loads
xcphi1 phi1 0 cparasitic C=100f
xcphi2 phi2 0 cparasitic C=100f
xcphi1eb phi1eb 0 cparasitic C=100f
xcstb stb 0 cparasitic C=100f
xcrclk rclk 0 cparasitic C=20f
xcrstb rstb 0 cparasitic C=20f
xcpdb pdb 0 cparasitic C=250f

.save i(vvdd) v(phi1) v(phi2) v(phi1eb) v(stb) v(rstb) v(pdb) v(rclk)
.tran 10p 40n

* ten whole cycles after the start
.meas tran vdd_current_na avg par('-i(vvdd)*1e9') from=10n to=40n
.meas tran vdd_current_peak_ua max par('abs(i(vvdd))*1e6') from=10n to=40n
.meas tran phi1_min min v(phi1) from=10n to=40n
.meas tran phi1eb_max max v(phi1eb) from=10n to=40n
.meas tran phi2_max max v(phi2) from=10n to=40n
.meas tran stb_max max v(stb) from=10n to=40n
.meas tran rclk_max max v(rclk) from=10n to=40n
.meas tran rstb_max max v(rstb) from=10n to=40n
.meas tran pdb_max max v(pdb) from=10n to=40n

.end
