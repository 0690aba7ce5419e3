# Timing repair after the clock tree

# Read the constraints again with the clock propagated
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
