# Port budgets count from the built tree, so the SDC is read again before the timing repair.
# SDC_FILE is no longer set at this step, hence LADDER_SDC.
set ::clock_tree_built 1
read_sdc $::env(LADDER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
