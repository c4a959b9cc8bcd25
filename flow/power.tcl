# Ramtick logic power from simulated activity

# Load the routed design
# The Liberty is the typical one without the input pins' unconditional power groups, which OpenSTA
# would add to their conditional ones. The constraints are read for the ports' drivers and loads, and
# their clocks are replaced below.
read_liberty $::env(RAMTICK_LIBERTY)
read_db $::env(RAMTICK_ODB)
read_sdc $::env(RAMTICK_SDC)
read_spef $::env(RAMTICK_SPEF)

# Clock each clock pin at its simulated mean rate
# OpenSTA takes a clock pin's activity from its clock's period, not from the VCD (STA-1452). A clock
# that never rose in the record is removed, so its pins take the simulation's activity instead.
set ports {clk clk done done tap0 {tap[0]} tap4 {tap[4]}}
foreach {name port} $ports {
  set period [dict get $::env(RAMTICK_CLOCK_PERIODS) $name]
  if {$period > 0} {
    create_clock -name $name -period $period -waveform [list 0 [expr {$period / 2}]] \
      [get_ports $port]
  } else {
    delete_clock [get_clocks $name]
  }
}
set_propagated_clock [all_clocks]

# Read the simulated activity
read_vcd -scope $::env(RAMTICK_VCD_SCOPE) $::env(RAMTICK_VCD)
puts "== activity"
report_activity_annotation

puts "== power"
report_power -digits 6

# Sort the instances into groups
proc tree_of {instance} {
  foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
    set net [get_full_name [get_nets -of_objects $pin]]
    foreach tree {clk done} {
      if {[string match "clknet_*_$tree" $net] || $net eq $tree} {
        return $tree
      }
    }
  }
  return {}
}

set groups [dict create clk_tree {} done_tree {} lap_counters {} done_flops {} clk_flops {} \
  combinational {}]
set registers [all_registers -edge_triggered]
foreach instance [get_cells *] {
  set name [get_full_name $instance]
  if {[string match sg13g2_fill* [get_name [get_lib_cells -of_objects $instance]]]} {
    continue
  }
  if {[lsearch -exact $registers $instance] >= 0} {
    if {[string match {laps_tap?\[*} $name]} {
      dict lappend groups lap_counters $instance
    } elseif {[string match {tap_q\[*} $name] || [string match {laps_tap?_q\[*} $name]} {
      dict lappend groups done_flops $instance
    } else {
      dict lappend groups clk_flops $instance
    }
  } elseif {[string match clkbuf_* $name] || [string match clkload* $name]} {
    set tree [tree_of $instance]
    if {$tree eq {}} {
      error "clock tree cell $name is on no known tree"
    }
    dict lappend groups ${tree}_tree $instance
  } else {
    dict lappend groups combinational $instance
  }
}

# Report each group's total
puts "== power by group"
dict for {group instances} $groups {
  set total 0.0
  foreach instance $instances {
    foreach {internal switching leakage power} [sta::instance_power $instance [sta::cmd_scene]] {}
    set total [expr {$total + $power}]
  }
  puts [format "group %s %d cells %.6f mW" $group [llength $instances] [expr {$total * 1e3}]]
}
