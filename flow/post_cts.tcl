# Ramtick logic repair after the clock tree

# Rename the tap clock trees
# CTS names its buffers and nets after the clock nets tap[0] and tap[4]. read_spef does not match
# those bracketed names to the design, so the routed wires of both trees would go untimed.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
  set name [$object getName]
  if {[string match clk* $name] && [string first {[} $name] >= 0} {
    $object rename [string map {[ _ ] _} $name]
  }
}

# Time the preset and clear arcs
set ::sta_preset_clear_arcs_enabled 1

# Read the constraints again on the built tree
# The derate is the final timing's. The SDC that each later stage writes keeps it, so the repairs
# after global routing use it too.
read_sdc $::env(RAMTICK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
