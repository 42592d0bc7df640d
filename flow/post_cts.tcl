# Port delays are read again against the built tree before the hold repair, because the flow's own SDC
# still holds the ideal clock. SDC_FILE is unset at this stage, so the path comes as CRIVET_SDC.
set ::clock_tree_built 1
source $::env(CRIVET_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
