# port budgets move to the built tree, then setup and hold are repaired
set ::clock_tree_built 1
read_sdc $::env(MIRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
