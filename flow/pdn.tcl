# Sequencer power grid
# The stock ring and 75.6 um straps do not fit a 50 um core; the block sits inside an analog
# macro, whose own grid meets these TopMetal1 straps.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails and straps
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {15.0} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
