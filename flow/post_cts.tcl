# Timing repair on the built tree
# The port budgets count from the tree's mean arrival, so the SDC is read again once the tree exists.
set ::clock_tree_built 1
source $::env(WAKE_SDC)
# The SDC's load is timed only once the parasitics are estimated again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
