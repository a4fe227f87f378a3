# Timing repair after the clock tree, against port delays measured on that tree

# SDC_FILE is unset in this stage, so the path comes under our own name.
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
