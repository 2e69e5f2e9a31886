# SDC_FILE is no longer set in this stage
set ::clock_tree_built 1
source $::env(HUISARCAL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
