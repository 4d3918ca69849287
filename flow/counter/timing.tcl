# Counter timing at one corner

# Load the corner's Liberty alone, then the routed design
read_liberty $::env(COUNTER_LIBERTY)
read_db $::env(COUNTER_ODB)
read_sdc $::env(COUNTER_SDC_FILE)
read_spef $::env(COUNTER_SPEF)
set_propagated_clock [all_clocks]

# List unconstrained or unclocked endpoints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4

# Print the worst slacks for the script
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
