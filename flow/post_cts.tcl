# Timing repair after the tree, with the clock propagated, at both corners
set ::clock_tree_built 1
read_sdc $::env(NP_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
