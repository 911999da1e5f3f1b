set ::clock_tree_built 1
read_sdc $::env(THOCS_SDC)
estimate_parasitics -placement
repair_timing_helper -max_passes 50
detailed_placement
check_placement -verbose
