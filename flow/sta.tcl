# one corner loaded a session

set results $::env(RESULTS)
set corner $::env(TIMING_CORNER)

read_db $results/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
# the flow's extraction has a single RC corner, so both corners take its nominal wires
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(OLAPEX_SDC)
set_propagated_clock [all_clocks]

# the figures' derate, whatever the SDC holds
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
