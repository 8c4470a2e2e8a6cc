# Timing repair after the clock tree

# Read the constraints again with propagated clocks
set ::clock_tree_built 1
source $::env(BAND_SEARCH_SDC)

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
