# HOSIC sequencer repair after the clock tree

# Budget the ports against the built tree
set ::clock_tree_built 1
source $::env(HOSIC_SDC)

# Repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
