read_db $::env(CRIVET_ODB)
read_liberty $::env(CRIVET_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(CRIVET_SDC)
read_spef $::env(CRIVET_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS COMPLETE
# An unclocked register or an unconstrained endpoint would leave a path out of the slack.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
