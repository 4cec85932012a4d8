# endpoint slack tables for benches/encoder_flow.py, after the flow's own final report
set reports $::env(REPORTS_DIR)
report_checks -path_delay max -scenes slow -group_path_count 1000 -format end -digits 4 \
  > $reports/encoder_setup_slow.rpt
report_checks -path_delay min -scenes fast -group_path_count 1000 -format end -digits 4 \
  > $reports/encoder_hold_fast.rpt

# the same layout against a 300 MHz clock
# sourced inside a procedure, while the SDC is read at global level
set ::encoder_period 3.333
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
report_checks -path_delay max -scenes slow -group_path_count 1000 -format end -digits 4 \
  > $reports/encoder_setup_slow_300.rpt
