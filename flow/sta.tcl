# Ramtick logic timing at one Liberty corner

# Load the routed design
read_liberty $::env(RAMTICK_LIBERTY)
read_db $::env(RAMTICK_ODB)
read_sdc $::env(RAMTICK_SDC)
read_spef $::env(RAMTICK_SPEF)

# Time on the built tree with the derate
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Report the wires, the constraints and the worst paths
puts "== parasitics"
report_parasitic_annotation -report_unannotated
puts "== check_setup"
check_setup -verbose
puts "== setup paths"
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
puts "== hold paths"
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
