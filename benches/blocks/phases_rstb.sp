phases release of power-down close to a clock edge: RSTB against the first RCLK
.include corner.spice
.include build/xschem/phases.spice

.param fclk=200e6
* releases 25 ps apart across the clock edge at 15 ns; the last ones pass only the next edge
.param tfirst=14.5n tstep=25p
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})

* each phase line carries the column's 0.4 pF
.subckt phases_loaded vdd clk_source pd_source rclk rstb
rclk clk_source clk 50
rpd pd_source pd 50
xphases vdd 0 clk pd pdb phi1 phi2 phi1eb stb rclk rstb pdc phases
xcphi1 phi1 0 cparasitic C=400f
xcphi2 phi2 0 cparasitic C=400f
xcphi1eb phi1eb 0 cparasitic C=400f
xcstb stb 0 cparasitic C=400f
xcrclk rclk 0 cparasitic C=20f
xcrstb rstb 0 cparasitic C=20f
xcpdc pdc 0 cparasitic C=250f
.ends

vpd0 pd_source0 0 pwl(0 {vdd} {tfirst+0*tstep-50p} {vdd} {tfirst+0*tstep+50p} 0)
xrelease0 vdd clk_source pd_source0 rclk0 rstb0 phases_loaded
vpd1 pd_source1 0 pwl(0 {vdd} {tfirst+1*tstep-50p} {vdd} {tfirst+1*tstep+50p} 0)
xrelease1 vdd clk_source pd_source1 rclk1 rstb1 phases_loaded
vpd2 pd_source2 0 pwl(0 {vdd} {tfirst+2*tstep-50p} {vdd} {tfirst+2*tstep+50p} 0)
xrelease2 vdd clk_source pd_source2 rclk2 rstb2 phases_loaded
vpd3 pd_source3 0 pwl(0 {vdd} {tfirst+3*tstep-50p} {vdd} {tfirst+3*tstep+50p} 0)
xrelease3 vdd clk_source pd_source3 rclk3 rstb3 phases_loaded
vpd4 pd_source4 0 pwl(0 {vdd} {tfirst+4*tstep-50p} {vdd} {tfirst+4*tstep+50p} 0)
xrelease4 vdd clk_source pd_source4 rclk4 rstb4 phases_loaded
vpd5 pd_source5 0 pwl(0 {vdd} {tfirst+5*tstep-50p} {vdd} {tfirst+5*tstep+50p} 0)
xrelease5 vdd clk_source pd_source5 rclk5 rstb5 phases_loaded
vpd6 pd_source6 0 pwl(0 {vdd} {tfirst+6*tstep-50p} {vdd} {tfirst+6*tstep+50p} 0)
xrelease6 vdd clk_source pd_source6 rclk6 rstb6 phases_loaded
vpd7 pd_source7 0 pwl(0 {vdd} {tfirst+7*tstep-50p} {vdd} {tfirst+7*tstep+50p} 0)
xrelease7 vdd clk_source pd_source7 rclk7 rstb7 phases_loaded
vpd8 pd_source8 0 pwl(0 {vdd} {tfirst+8*tstep-50p} {vdd} {tfirst+8*tstep+50p} 0)
xrelease8 vdd clk_source pd_source8 rclk8 rstb8 phases_loaded
vpd9 pd_source9 0 pwl(0 {vdd} {tfirst+9*tstep-50p} {vdd} {tfirst+9*tstep+50p} 0)
xrelease9 vdd clk_source pd_source9 rclk9 rstb9 phases_loaded
vpd10 pd_source10 0 pwl(0 {vdd} {tfirst+10*tstep-50p} {vdd} {tfirst+10*tstep+50p} 0)
xrelease10 vdd clk_source pd_source10 rclk10 rstb10 phases_loaded
vpd11 pd_source11 0 pwl(0 {vdd} {tfirst+11*tstep-50p} {vdd} {tfirst+11*tstep+50p} 0)
xrelease11 vdd clk_source pd_source11 rclk11 rstb11 phases_loaded
vpd12 pd_source12 0 pwl(0 {vdd} {tfirst+12*tstep-50p} {vdd} {tfirst+12*tstep+50p} 0)
xrelease12 vdd clk_source pd_source12 rclk12 rstb12 phases_loaded
vpd13 pd_source13 0 pwl(0 {vdd} {tfirst+13*tstep-50p} {vdd} {tfirst+13*tstep+50p} 0)
xrelease13 vdd clk_source pd_source13 rclk13 rstb13 phases_loaded
vpd14 pd_source14 0 pwl(0 {vdd} {tfirst+14*tstep-50p} {vdd} {tfirst+14*tstep+50p} 0)
xrelease14 vdd clk_source pd_source14 rclk14 rstb14 phases_loaded
vpd15 pd_source15 0 pwl(0 {vdd} {tfirst+15*tstep-50p} {vdd} {tfirst+15*tstep+50p} 0)
xrelease15 vdd clk_source pd_source15 rclk15 rstb15 phases_loaded
vpd16 pd_source16 0 pwl(0 {vdd} {tfirst+16*tstep-50p} {vdd} {tfirst+16*tstep+50p} 0)
xrelease16 vdd clk_source pd_source16 rclk16 rstb16 phases_loaded
vpd17 pd_source17 0 pwl(0 {vdd} {tfirst+17*tstep-50p} {vdd} {tfirst+17*tstep+50p} 0)
xrelease17 vdd clk_source pd_source17 rclk17 rstb17 phases_loaded
vpd18 pd_source18 0 pwl(0 {vdd} {tfirst+18*tstep-50p} {vdd} {tfirst+18*tstep+50p} 0)
xrelease18 vdd clk_source pd_source18 rclk18 rstb18 phases_loaded
vpd19 pd_source19 0 pwl(0 {vdd} {tfirst+19*tstep-50p} {vdd} {tfirst+19*tstep+50p} 0)
xrelease19 vdd clk_source pd_source19 rclk19 rstb19 phases_loaded
vpd20 pd_source20 0 pwl(0 {vdd} {tfirst+20*tstep-50p} {vdd} {tfirst+20*tstep+50p} 0)
xrelease20 vdd clk_source pd_source20 rclk20 rstb20 phases_loaded
vpd21 pd_source21 0 pwl(0 {vdd} {tfirst+21*tstep-50p} {vdd} {tfirst+21*tstep+50p} 0)
xrelease21 vdd clk_source pd_source21 rclk21 rstb21 phases_loaded
vpd22 pd_source22 0 pwl(0 {vdd} {tfirst+22*tstep-50p} {vdd} {tfirst+22*tstep+50p} 0)
xrelease22 vdd clk_source pd_source22 rclk22 rstb22 phases_loaded
vpd23 pd_source23 0 pwl(0 {vdd} {tfirst+23*tstep-50p} {vdd} {tfirst+23*tstep+50p} 0)
xrelease23 vdd clk_source pd_source23 rclk23 rstb23 phases_loaded
vpd24 pd_source24 0 pwl(0 {vdd} {tfirst+24*tstep-50p} {vdd} {tfirst+24*tstep+50p} 0)
xrelease24 vdd clk_source pd_source24 rclk24 rstb24 phases_loaded
vpd25 pd_source25 0 pwl(0 {vdd} {tfirst+25*tstep-50p} {vdd} {tfirst+25*tstep+50p} 0)
xrelease25 vdd clk_source pd_source25 rclk25 rstb25 phases_loaded
vpd26 pd_source26 0 pwl(0 {vdd} {tfirst+26*tstep-50p} {vdd} {tfirst+26*tstep+50p} 0)
xrelease26 vdd clk_source pd_source26 rclk26 rstb26 phases_loaded
vpd27 pd_source27 0 pwl(0 {vdd} {tfirst+27*tstep-50p} {vdd} {tfirst+27*tstep+50p} 0)
xrelease27 vdd clk_source pd_source27 rclk27 rstb27 phases_loaded

.save v(rclk0) v(rstb0) v(rclk1) v(rstb1) v(rclk2) v(rstb2) v(rclk3) v(rstb3) v(rclk4) v(rstb4) v(rclk5) v(rstb5) v(rclk6) v(rstb6) v(rclk7) v(rstb7) v(rclk8) v(rstb8) v(rclk9) v(rstb9) v(rclk10) v(rstb10) v(rclk11) v(rstb11) v(rclk12) v(rstb12) v(rclk13) v(rstb13) v(rclk14) v(rstb14) v(rclk15) v(rstb15) v(rclk16) v(rstb16) v(rclk17) v(rstb17) v(rclk18) v(rstb18) v(rclk19) v(rstb19) v(rclk20) v(rstb20) v(rclk21) v(rstb21) v(rclk22) v(rstb22) v(rclk23) v(rstb23) v(rclk24) v(rstb24) v(rclk25) v(rstb25) v(rclk26) v(rstb26) v(rclk27) v(rstb27)
.tran 5p 22n

.meas tran rstb_at_0 when v(rstb0)='vdd/2' rise=1
.meas tran rclk_at_0 when v(rclk0)='vdd/2' rise=1 td=13n
.meas tran lead_0 param='(rclk_at_0-rstb_at_0)*1e9'
.meas tran rstb_at_1 when v(rstb1)='vdd/2' rise=1
.meas tran rclk_at_1 when v(rclk1)='vdd/2' rise=1 td=13n
.meas tran lead_1 param='(rclk_at_1-rstb_at_1)*1e9'
.meas tran rstb_at_2 when v(rstb2)='vdd/2' rise=1
.meas tran rclk_at_2 when v(rclk2)='vdd/2' rise=1 td=13n
.meas tran lead_2 param='(rclk_at_2-rstb_at_2)*1e9'
.meas tran rstb_at_3 when v(rstb3)='vdd/2' rise=1
.meas tran rclk_at_3 when v(rclk3)='vdd/2' rise=1 td=13n
.meas tran lead_3 param='(rclk_at_3-rstb_at_3)*1e9'
.meas tran rstb_at_4 when v(rstb4)='vdd/2' rise=1
.meas tran rclk_at_4 when v(rclk4)='vdd/2' rise=1 td=13n
.meas tran lead_4 param='(rclk_at_4-rstb_at_4)*1e9'
.meas tran rstb_at_5 when v(rstb5)='vdd/2' rise=1
.meas tran rclk_at_5 when v(rclk5)='vdd/2' rise=1 td=13n
.meas tran lead_5 param='(rclk_at_5-rstb_at_5)*1e9'
.meas tran rstb_at_6 when v(rstb6)='vdd/2' rise=1
.meas tran rclk_at_6 when v(rclk6)='vdd/2' rise=1 td=13n
.meas tran lead_6 param='(rclk_at_6-rstb_at_6)*1e9'
.meas tran rstb_at_7 when v(rstb7)='vdd/2' rise=1
.meas tran rclk_at_7 when v(rclk7)='vdd/2' rise=1 td=13n
.meas tran lead_7 param='(rclk_at_7-rstb_at_7)*1e9'
.meas tran rstb_at_8 when v(rstb8)='vdd/2' rise=1
.meas tran rclk_at_8 when v(rclk8)='vdd/2' rise=1 td=13n
.meas tran lead_8 param='(rclk_at_8-rstb_at_8)*1e9'
.meas tran rstb_at_9 when v(rstb9)='vdd/2' rise=1
.meas tran rclk_at_9 when v(rclk9)='vdd/2' rise=1 td=13n
.meas tran lead_9 param='(rclk_at_9-rstb_at_9)*1e9'
.meas tran rstb_at_10 when v(rstb10)='vdd/2' rise=1
.meas tran rclk_at_10 when v(rclk10)='vdd/2' rise=1 td=13n
.meas tran lead_10 param='(rclk_at_10-rstb_at_10)*1e9'
.meas tran rstb_at_11 when v(rstb11)='vdd/2' rise=1
.meas tran rclk_at_11 when v(rclk11)='vdd/2' rise=1 td=13n
.meas tran lead_11 param='(rclk_at_11-rstb_at_11)*1e9'
.meas tran rstb_at_12 when v(rstb12)='vdd/2' rise=1
.meas tran rclk_at_12 when v(rclk12)='vdd/2' rise=1 td=13n
.meas tran lead_12 param='(rclk_at_12-rstb_at_12)*1e9'
.meas tran rstb_at_13 when v(rstb13)='vdd/2' rise=1
.meas tran rclk_at_13 when v(rclk13)='vdd/2' rise=1 td=13n
.meas tran lead_13 param='(rclk_at_13-rstb_at_13)*1e9'
.meas tran rstb_at_14 when v(rstb14)='vdd/2' rise=1
.meas tran rclk_at_14 when v(rclk14)='vdd/2' rise=1 td=13n
.meas tran lead_14 param='(rclk_at_14-rstb_at_14)*1e9'
.meas tran rstb_at_15 when v(rstb15)='vdd/2' rise=1
.meas tran rclk_at_15 when v(rclk15)='vdd/2' rise=1 td=13n
.meas tran lead_15 param='(rclk_at_15-rstb_at_15)*1e9'
.meas tran rstb_at_16 when v(rstb16)='vdd/2' rise=1
.meas tran rclk_at_16 when v(rclk16)='vdd/2' rise=1 td=13n
.meas tran lead_16 param='(rclk_at_16-rstb_at_16)*1e9'
.meas tran rstb_at_17 when v(rstb17)='vdd/2' rise=1
.meas tran rclk_at_17 when v(rclk17)='vdd/2' rise=1 td=13n
.meas tran lead_17 param='(rclk_at_17-rstb_at_17)*1e9'
.meas tran rstb_at_18 when v(rstb18)='vdd/2' rise=1
.meas tran rclk_at_18 when v(rclk18)='vdd/2' rise=1 td=13n
.meas tran lead_18 param='(rclk_at_18-rstb_at_18)*1e9'
.meas tran rstb_at_19 when v(rstb19)='vdd/2' rise=1
.meas tran rclk_at_19 when v(rclk19)='vdd/2' rise=1 td=13n
.meas tran lead_19 param='(rclk_at_19-rstb_at_19)*1e9'
.meas tran rstb_at_20 when v(rstb20)='vdd/2' rise=1
.meas tran rclk_at_20 when v(rclk20)='vdd/2' rise=1 td=13n
.meas tran lead_20 param='(rclk_at_20-rstb_at_20)*1e9'
.meas tran rstb_at_21 when v(rstb21)='vdd/2' rise=1
.meas tran rclk_at_21 when v(rclk21)='vdd/2' rise=1 td=13n
.meas tran lead_21 param='(rclk_at_21-rstb_at_21)*1e9'
.meas tran rstb_at_22 when v(rstb22)='vdd/2' rise=1
.meas tran rclk_at_22 when v(rclk22)='vdd/2' rise=1 td=13n
.meas tran lead_22 param='(rclk_at_22-rstb_at_22)*1e9'
.meas tran rstb_at_23 when v(rstb23)='vdd/2' rise=1
.meas tran rclk_at_23 when v(rclk23)='vdd/2' rise=1 td=13n
.meas tran lead_23 param='(rclk_at_23-rstb_at_23)*1e9'
.meas tran rstb_at_24 when v(rstb24)='vdd/2' rise=1
.meas tran rclk_at_24 when v(rclk24)='vdd/2' rise=1 td=13n
.meas tran lead_24 param='(rclk_at_24-rstb_at_24)*1e9'
.meas tran rstb_at_25 when v(rstb25)='vdd/2' rise=1
.meas tran rclk_at_25 when v(rclk25)='vdd/2' rise=1 td=13n
.meas tran lead_25 param='(rclk_at_25-rstb_at_25)*1e9'
.meas tran rstb_at_26 when v(rstb26)='vdd/2' rise=1
.meas tran rclk_at_26 when v(rclk26)='vdd/2' rise=1 td=13n
.meas tran lead_26 param='(rclk_at_26-rstb_at_26)*1e9'
.meas tran rstb_at_27 when v(rstb27)='vdd/2' rise=1
.meas tran rclk_at_27 when v(rclk27)='vdd/2' rise=1 td=13n
.meas tran lead_27 param='(rclk_at_27-rstb_at_27)*1e9'

.meas tran rstb_lead_min_ns param='min(lead_0,min(lead_1,min(lead_2,min(lead_3,min(lead_4,min(lead_5,min(lead_6,min(lead_7,min(lead_8,min(lead_9,min(lead_10,min(lead_11,min(lead_12,min(lead_13,min(lead_14,min(lead_15,min(lead_16,min(lead_17,min(lead_18,min(lead_19,min(lead_20,min(lead_21,min(lead_22,min(lead_23,min(lead_24,min(lead_25,min(lead_26,lead_27)))))))))))))))))))))))))))'
.end
