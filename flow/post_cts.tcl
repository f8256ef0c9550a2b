# SDC_FILE is unset by this stage, so the constraints come in under HAYTICK_SDC.
set ::clock_tree_built 1
source $::env(HAYTICK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
