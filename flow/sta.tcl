# Routed sequencer at one corner

# inputs from run.sh
read_liberty $::env(WAKE_LIB)
read_db $::env(WAKE_ODB)

# extraction
# The flow's rules are nominal; the scale stands in for max RC at slow and min RC at fast.
define_process_corner -ext_model_index 0 X
set scale $::env(WAKE_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
extract_parasitics -ext_model_file $::env(WAKE_RCX)
write_spef $::env(WAKE_SPEF)

# constraints on the built tree
set ::clock_tree_built 1
source $::env(WAKE_SDC)
set_propagated_clock [all_clocks]
# A load set after the parasitics is timed wrongly until they are read again.
read_spef $::env(WAKE_SPEF)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner_setup_ns [format %.4f [sta::worst_slack -max]]"
puts "corner_hold_ns [format %.4f [sta::worst_slack -min]]"
