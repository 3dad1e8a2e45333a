# Routed phase generator timing at one corner

# Load one corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
set whole_loop 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Report unconstrained and unclocked points
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst slacks, read by the flow script
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
