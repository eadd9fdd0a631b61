# Routed engine timing at one corner

# read the design and its parasitics
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
read_spef $::env(SPEF)

# constrain against the routed tree
set ::clock_tree_built 1
source $::env(SDC)
set_propagated_clock [all_clocks]

# apply the sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# check that every path is constrained
check_setup -verbose

# report the worst paths
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(REPORT)
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $::env(REPORT)

# print the worst slacks
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
