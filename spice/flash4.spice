.subckt flash4 VDD VSS VINP VINN VREFP VREFN IBIAS CLK PD D3 D2 D1 D0
xcore VDD VSS VINP VINN VREFP VREFN IBIAS CLK PD t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rclk rstb core
xencoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 rclk rstb D0 D1 D2 D3 VDD VSS encoder
.ends flash4
