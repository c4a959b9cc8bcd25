# Ramtick logic timing at one Liberty corner

# Time the preset and clear arcs
set ::sta_preset_clear_arcs_enabled 1
set ::sta_recovery_removal_checks_enabled 1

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

# Check the bound on the latest done that is read high
# done_sampled in the constraints stands for the clk latency at the flop that samples done plus its
# hold time, and the holds at the done-clocked flops are only as good as that bound.
set sample_path [lindex [find_timing_paths -from [get_ports done] -to [get_clocks clk] -path_delay min] 0]
if {$sample_path eq {}} {
  error "no flop on clk samples the port done"
}
set sample_latest [expr {[$sample_path target_clk_delay] + [$sample_path margin]}]
set sample_flop [get_full_name [get_cells -of_objects [$sample_path pin]]]
puts "== done sample"
puts [format "done sample latest %.4f bound %.4f" [expr {$sample_latest * 1e9}] $done_sampled]

# Report the routed figures without the derate
set_timing_derate -late 1.0
set_timing_derate -early 1.0
puts "== routed figures"

proc capture_latency {pins} {
  set latencies {}
  foreach pin $pins {
    set path [lindex [find_timing_paths -to $pin -path_delay max] 0]
    if {$path eq {}} {
      error "no timed path ends at [get_full_name $pin]"
    }
    lappend latencies [expr {[$path target_clk_delay] * 1e9}]
  }
  return [lsort -real $latencies]
}

set capture_pins {}
foreach register [all_registers -clock done -edge_triggered] {
  lappend capture_pins [get_pins -of_objects $register -filter "direction == input && name == D"]
}
set latencies [capture_latency $capture_pins]
puts [format "latency done flops %d min %.4f max %.4f ns" [llength $latencies] [lindex $latencies 0] \
  [lindex $latencies end]]
set latencies [capture_latency [get_pins -of_objects [get_cells $sample_flop] -filter "name == D"]]
puts [format "latency done sample flop %.4f ns" [lindex $latencies 0]]

foreach port {tap[0] tap[1] tap[2] tap[3] tap[4] tap[5] tap[6] tap[7] sign done} {
  set net [get_nets $port]
  puts [format "load %s pin %.2f wire %.2f fF" $port \
    [expr {[$net pin_capacitance [sta::cmd_scene] max] * 1e15}] \
    [expr {[$net wire_capacitance [sta::cmd_scene] max] * 1e15}]]
}

# Take ring_rst's delay from the edge that launched it
foreach edge {rise fall} {
  set launch [expr {$edge eq "rise" ? 0.0 : $half_period}]
  set delays {}
  foreach min_max {min max} {
    set path [lindex [find_timing_paths -${edge}_from [get_clocks clk] -to [get_ports ring_rst] \
                        -path_delay $min_max] 0]
    set arrival [expr {[$path data_arrival_time] * 1e9 - $launch}]
    lappend delays [expr {$arrival - 10.0 * floor($arrival / 10.0)}]
  }
  puts [format "ring_rst from clk %s min %.4f max %.4f ns" $edge {*}$delays]
}
