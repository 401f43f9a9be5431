# Fillers before detailed routing
filler_placement $::env(WAKE_FILL_CELLS)
check_placement
