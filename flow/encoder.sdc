# encoder timing as the converter drives it
# Every delay counts from the rise of RCLK at the encoder's pin. Edges after CLK come from
# make block BENCH=phases_column (core with the slice, ladder, bias and phases extracted).
#   slow: STB 1.584 ns, RCLK 0.523 ns after CLK
#   fast: STB 0.824 ns, RCLK 0.228 ns after CLK

# the 300 MHz report sets encoder_period to 3.333 before reading this file
if {![info exists encoder_period]} {
  set encoder_period 5.0
}

create_clock -name rclk -period $encoder_period [get_ports rclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and load
# T leaves the slice's 2 um / 2.5 um output inverter, RCLK a 2 um / 1 um one and RSTB a 1 um / 0.5 um one
# in phases; both are taken as the weaker kit inverter.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {t[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {rclk rst_n}]
# a kit flip-flop D pin (1.8 fF at fast) and 20 fF of wire
set_load 0.0218 [get_ports {d[*]}]

# thermometer inputs
# T settles when the slice decides after STB: 0.720 ns at slow (signoff sim signoff/slice.toml
# decide, extracted slice), so 1.584 + 0.720 - 0.523 = 1.781 ns after RCLK.
# T next changes when the following decision lands. The latch takes 0.30 to 0.57 ns at fast for
# 0.1 mV (make block BENCH=latch_resolve CORNER=fast, schematic) and less with more overdrive,
# so the decision time is taken as zero: 0.824 - 0.228 = 0.596 ns after RCLK.
set_input_delay -clock rclk -max 1.781 [get_ports {t[*]}]
set_input_delay -clock rclk -min 0.596 [get_ports {t[*]}]

# code outputs
# The user's register takes D at the next rise of CLK, and the converter benches read it 0.2 ns
# before that edge: 0.2 + 0.523 = 0.723 ns before the next RCLK at slow. At fast it takes the
# previous code 0.228 ns before RCLK and holds it for up to 0.156 ns (sg13g2_dfrbp_1, fast
# liberty), so D may not change before 0.228 - 0.156 = 0.072 ns ahead of its own RCLK.
set_output_delay -clock rclk -max 0.723 [get_ports {d[*]}]
set_output_delay -clock rclk -min 0.072 [get_ports {d[*]}]

# power-down release
# rst_n rises with PD as little as 0.29 ns (fast), 0.42 ns (typ) and 0.69 ns (slow) before an
# RCLK edge (make block BENCH=phases_rstb, schematic). It clears only the release flip-flop,
# which frees the gray register on the next RCLK edge, so a recovery miss there delays the
# first conversion by one clock and no path from rst_n is timed.
set_false_path -from [get_ports rst_n]
