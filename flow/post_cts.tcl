# Repair after the clock tree

# Read the SDC again with the tree built; SDC_FILE is unset by now
set ::clock_tree_built 1
source $::env(TINTAP_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
