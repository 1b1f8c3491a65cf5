# SDC_FILE is gone by this stage, so the path comes under a name of our own.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
