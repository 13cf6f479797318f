# Routed tuner timing at one corner

read_liberty $::env(TUNER_LIBERTY)
read_verilog $::env(TUNER_NETLIST)
link_design tuner
read_spef $::env(TUNER_SPEF)

# Read the SDC with the tree built, so that the port budgets count from its mean arrival
set ::clock_tree_built 1
source $::env(TUNER_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the parasitics again, because OpenSTA times a load set after them wrongly until they are read anew
read_spef $::env(TUNER_SPEF)

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks for the flow script
puts "worst setup slack: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "worst hold slack: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
