# supply grid of a block inside the macro
# The platform's grid rings the core on TopMetal1 and TopMetal2 and needs a core about 80 um
# wide, so the encoder takes Metal1 rails and Metal4 stripes, which are its supply pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {15.0} -offset {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
