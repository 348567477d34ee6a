# TIMING REPAIR AFTER THE TREE
# The flow has unset SDC_FILE by now, so the constraints come under a name of their own
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
