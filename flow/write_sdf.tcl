# Ramtick routed logic delays at one Liberty corner

# Load the routed design
read_liberty $::env(RAMTICK_LIBERTY)
read_db $::env(RAMTICK_ODB)
read_sdc $::env(RAMTICK_SDC)
read_spef $::env(RAMTICK_SPEF)
set_propagated_clock [all_clocks]

# Time the clear and preset arcs
# OpenSTA leaves them out by default and write_sdf then gives them zero delay, so ring_rst would clear
# the lap counters at once in simulation.
set sta_preset_clear_arcs_enabled 1

# Report the wires
# The SDF is written without the sign-off derate, so that the co-simulation runs at the Liberty's own
# delays.
puts "== parasitics"
report_parasitic_annotation -report_unannotated

# Write the SDF
# Icarus annotates the typical value of each triplet, which write_sdf leaves empty unless asked.
set sdf $::env(RAMTICK_SDF)
write_sdf -include_typ -digits 4 -no_timestamp -no_version $sdf.full

# Take out whole groups of one kind
proc drop_groups {text keyword} {
  set kept {}
  set dropped 0
  set position 0
  while {[set start [string first "($keyword" $text $position]] >= 0} {
    append kept [string trimright [string range $text $position [expr {$start - 1}]] " "]
    set depth 0
    for {set index $start} {$index < [string length $text]} {incr index} {
      switch -- [string index $text $index] {
        "(" { incr depth }
        ")" { if {[incr depth -1] == 0} break }
      }
    }
    if {$depth != 0} {
      error "unbalanced $keyword group in the SDF"
    }
    set position [expr {$index + 1}]
    if {[string index $text $position] eq "\n"} {
      incr position
    }
    incr dropped
  }
  append kept [string range $text $position end]
  return [list $kept $dropped]
}

# Drop what Icarus cannot take
# Its SDF reader stops at the first condition it cannot parse (the kit's "A1 == 1'b0 & A2 == 1'b0")
# and then leaves the whole netlist at zero delay. Every arc also has an unconditional IOPATH, which
# stays, and which the cell models' conditional paths then share. Icarus runs no timing checks and
# warns once for each TIMINGCHECK group.
set input [open $sdf.full r]
set text [read $input]
close $input
lassign [drop_groups $text "COND "] text conditions
lassign [drop_groups $text "TIMINGCHECK"] kept checks

# Fill the typical value of the header's operating conditions
# write_sdf leaves it empty there even with -include_typ, and Icarus reports each as an error.
set kept [regsub -all {\(((VOLTAGE|TEMPERATURE) ([-0-9.]+)::([-0-9.]+))\)} $kept {(\2 \3:\3:\4)}]
set kept [regsub -all {\(PROCESS "([-0-9.]+)::([-0-9.]+)"\)} $kept {(PROCESS "\1:\1:\2")}]
# Move the tap ports' wires into the wrapper
# Icarus applies only the last of several interconnect delays from one bit of a vector port and
# rejects the others ("Could not find intermodpath"), so a tap that drives its lap counters and its
# capture flop directly would reach most of them at zero delay. Each such tap gets the largest of its
# wire delays on its input in the wrapper instead, which the include below gives, and the loads of
# one tap must then lie within 2 ps of each other.
set interconnect {^\s*\(INTERCONNECT (tap\[([0-9]+)\]) (\S+) \(([0-9.]+):[0-9.]+:[0-9.]+\) \(([0-9.]+):[0-9.]+:[0-9.]+\)\)\s*$}
set lines {}
array set loads {}
foreach line [split $kept "\n"] {
  if {[regexp $interconnect $line -> port bit load rise fall]} {
    lappend loads($bit) [list $line $rise $fall]
  }
}
set moved 0
set port_delays [open $::env(RAMTICK_PORT_DELAYS) w]
for {set bit 0} {$bit < 16} {incr bit} {
  set rise 0.0
  set fall 0.0
  if {[info exists loads($bit)] && [llength $loads($bit)] > 1} {
    set rises [lmap load $loads($bit) {lindex $load 1}]
    set falls [lmap load $loads($bit) {lindex $load 2}]
    set rise [tcl::mathfunc::max {*}$rises]
    set fall [tcl::mathfunc::max {*}$falls]
    set spread [expr {max($rise - [tcl::mathfunc::min {*}$rises], $fall - [tcl::mathfunc::min {*}$falls])}]
    if {$spread > 0.002} {
      error "the loads of tap\[$bit\] differ by [format %.4f $spread] ns, too much for one delay in the wrapper"
    }
    foreach load $loads($bit) {
      set index [lsearch -exact [split $kept "\n"] [lindex $load 0]]
      set kept [join [lreplace [split $kept "\n"] $index $index] "\n"]
      incr moved
    }
  }
  puts $port_delays "assign #($rise, $fall) tap_in\[$bit\] = tap_pin\[$bit\];"
}
close $port_delays

set output [open $sdf w]
puts -nonewline $output $kept
close $output
puts "== wrote $sdf without $conditions conditional delays and $checks timing check groups,\
  with $moved tap wire delays moved to $::env(RAMTICK_PORT_DELAYS)"

# Find the flop that samples done on clk
set capture {}
foreach path [find_timing_paths -from [get_ports done] -path_delay max -group_path_count 20 \
                -endpoint_path_count 1] {
  if {[$path is_check] && [get_name [$path target_clk]] eq "clk"} {
    set capture $path
    break
  }
}
if {$capture eq {}} {
  error "no flop on clk samples the port done, so the clock latency check has no flop to read"
}

# Take its clock latency from the clk port
# write_sdf folds the port's drive from the constraints' driving cell into the port's interconnect, so
# the simulated latency counts from the port too.
set clock_path [$capture target_clk_path]
if {[llength [$clock_path pins]] < 3} {
  error "the clock path to the done flop has no tree"
}
set edge [[$capture target_clk_edge] transition]
set latency_ps [expr {[$capture target_clk_delay] * 1e12}]
set clock_pin [get_full_name [$clock_path pin]]
set instance [get_full_name [get_cells -of_objects [$clock_path pin]]]
set port [get_property [$clock_path pin] lib_pin_name]
puts "== done flop $instance, clock pin $clock_pin, clk edge $edge, latency [format %.1f $latency_ps] ps"

# Write the check's include
# The instance name goes in escaped form, which holds any character the flow puts in a name.
set include [open $::env(RAMTICK_CHECK_INCLUDE) w]
puts $include "`define RAMTICK_DONE_CLOCK_PIN dut.logic_core.\\$instance .$port"
puts $include "`define RAMTICK_DONE_CLOCK_NAME \"$clock_pin\""
puts $include "`define RAMTICK_CLK_EDGE_RISE [expr {$edge eq "^" ? 1 : 0}]"
puts $include "`define RAMTICK_DONE_LATENCY_PS [format %.1f $latency_ps]"
close $include
