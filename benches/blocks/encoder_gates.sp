encoder gate netlist at a few thermometer codes
.include corner.spice
.include sg13g2_stdcell.spice
.include build/encoder/encoder.spice

.option method=gear reltol=1e-4

* supply, register clock and clear
vvdd vdd 0 {vdd}
vrclk rclk_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rrclk rclk_source rclk 50
vrstb rstb_source 0 pwl(0 0 3.5n 0 3.6n {vdd} 43.5n {vdd} 43.6n 0 46n 0 46.1n {vdd})
rrstb rstb_source rstb 50

* thermometer codes 5 5 0 15 8 11 9 7 13 2, one a cycle
* the 9 has t5 low and the 7 has t11 high, each a single bubble
vt1 t1_source 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd})
rt1 t1_source t1 50
vt2 t2_source 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd})
rt2 t2_source t2 50
vt3 t3_source 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 45.5n {vdd} 45.6n 0)
rt3 t3_source t3 50
vt4 t4_source 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 45.5n {vdd} 45.6n 0)
rt4 t4_source t4 50
vt5 t5_source 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 15.5n 0 15.6n {vdd} 30.5n {vdd} 30.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
rt5 t5_source t5 50
vt6 t6_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 45.5n {vdd} 45.6n 0)
rt6 t6_source t6 50
vt7 t7_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 45.5n {vdd} 45.6n 0)
rt7 t7_source t7 50
vt8 t8_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 35.5n {vdd} 35.6n 0 40.5n 0 40.6n {vdd} 45.5n {vdd} 45.6n 0)
rt8 t8_source t8 50
vt9 t9_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 40.5n 0 40.6n {vdd} 45.5n {vdd} 45.6n 0)
rt9 t9_source t9 50
vt10 t10_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 25.5n 0 25.6n {vdd} 30.5n {vdd} 30.6n 0 40.5n 0 40.6n {vdd} 45.5n {vdd} 45.6n 0)
rt10 t10_source t10 50
vt11 t11_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 25.5n 0 25.6n {vdd} 30.5n {vdd} 30.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0)
rt11 t11_source t11 50
vt12 t12_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 40.5n 0 40.6n {vdd} 45.5n {vdd} 45.6n 0)
rt12 t12_source t12 50
vt13 t13_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0 40.5n 0 40.6n {vdd} 45.5n {vdd} 45.6n 0)
rt13 t13_source t13 50
vt14 t14_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0)
rt14 t14_source t14 50
vt15 t15_source 0 pwl(0 0 15.5n 0 15.6n {vdd} 20.5n {vdd} 20.6n 0)
rt15 t15_source t15 50

xencoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rclk rstb d0 d1 d2 d3 vdd 0 encoder

* next stage on every output
xload0 q0 0 d0 vdd vdd 0 sg13g2_dfrbpq_1
xload1 q1 0 d1 vdd vdd 0 sg13g2_dfrbpq_1
xload2 q2 0 d2 vdd vdd 0 sg13g2_dfrbpq_1
xload3 q3 0 d3 vdd vdd 0 sg13g2_dfrbpq_1
xc0 d0 0 cparasitic c=20f
xc1 d1 0 cparasitic c=20f
xc2 d2 0 cparasitic c=20f
xc3 d3 0 cparasitic c=20f

.save v(vdd) v(d0) v(d1) v(d2) v(d3)

* the first read and the tenth fall while the clear is held
.control
tran 10p 50n
compose times values 4.5n 9.5n 14.5n 19.5n 24.5n 29.5n 34.5n 39.5n 43.3n 45n 49.5n
compose expected values 0 5 0 15 8 11 9 7 13 0 2
let errors = 0
let k = 0
while k lt length(times)
  let at = times[k]
  meas tran supply find v(vdd) at=$&at
  meas tran bit0 find v(d0) at=$&at
  meas tran bit1 find v(d1) at=$&at
  meas tran bit2 find v(d2) at=$&at
  meas tran bit3 find v(d3) at=$&at
  let read = 8*(bit3 gt supply/2) + 4*(bit2 gt supply/2) + 2*(bit1 gt supply/2) + (bit0 gt supply/2)
  let want = expected[k]
  let errors = errors + (read ne want)
  echo code at $&at s: $&read, expected $&want
  let k = k + 1
end
echo code_errors = $&errors
.endc

.end
