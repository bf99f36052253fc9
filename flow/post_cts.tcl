# Timing repair after the clock tree

# Read the SDC again so that the clock is propagated; SDC_FILE is unset by now
set ::clock_tree_built 1
source $::env(SEARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
