read_liberty $::env(CP_CTRL_LIBERTY)
read_db $::env(CP_CTRL_ODB)
read_sdc $::env(CP_CTRL_SDC)
read_spef $::env(CP_CTRL_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap fanout}

# a design with no timed path gives an infinite slack, which the reader refuses
puts "slack setup [sta::worst_slack -max]"
puts "slack hold [sta::worst_slack -min]"
