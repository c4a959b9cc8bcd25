# Ramtick logic constraints

# Clock the logic
# Taps, lap counters, sign and done are captured on the falling edge and the code is registered on the
# rising edge.
create_clock -name clk -period 10.0 [get_ports clk]
set half_period 5.0

# Pick the analog timing for the Liberty corner
# RAMTICK_CORNER names the Liberty that the session times at, and each figure below comes from the
# matching pair of transistor corners (ss_cold and ss_hot for slow, ff_cold and ff_hot for fast).
#   stage          loaded ring stage, the shorter of the pair: ring_stage on the gro_tdc schematic
#                  gave 50.97 ps at ss_cold, 50.62 ps at ss_hot, 22.45 ps at ff_cold, 23.75 ps at ff_hot
#   earliest_edge  earliest core edge after the rising clock edge, the earlier of the pair:
#                  vcdu_gain on the extracted vcdu_pair gave 2.242 ns at ss_cold, 2.325 ns at ss_hot,
#                  1.760 ns at ff_cold, 1.846 ns at ff_hot (no mismatch)
#   reset_buffer   ring_rst through the kit buffer to the ring, falling, the slower of the pair:
#                  0.107 ns at ss_cold, 0.105 ns at ss_hot, 0.052 ns at ff_cold, 0.053 ns at ff_hot
#   ring_rst_earliest  least delay from the falling clock edge to ring_rst, held by the -min output
#                  delay below
# The reset buffer figures come from a scratch deck of gro_tdc driven through the kit buffer (signoff
# sim at each of the four corners, schematic), which is not kept in the project.
set analog {
  slow {stage 0.05062 earliest_edge 2.242 reset_buffer 0.107 ring_rst_earliest 0.8}
  fast {stage 0.02245 earliest_edge 1.760 reset_buffer 0.053 ring_rst_earliest 0.35}
}
set corner $::env(RAMTICK_CORNER)
if {![dict exists $analog $corner]} {
  error "RAMTICK_CORNER is '$corner', expected one of: [dict keys $analog]"
}
dict with analog $corner {}

# Clock the lap counters
# tap[0] and tap[4] run at one lap of 16 stages, and tap 4 lags tap 0 by 4 stages.
create_clock -name tap0 -period [expr {16 * $stage}] \
  -waveform [list 0 [expr {8 * $stage}]] [get_ports {tap[0]}]
create_clock -name tap4 -period [expr {16 * $stage}] \
  -waveform [list [expr {4 * $stage}] [expr {12 * $stage}]] [get_ports {tap[4]}]

# Drive and load the ports
# Taps, sign and done come from minimum buffers in gro_tdc, which the smallest kit buffer stands for.
# ring_rst drives the kit buffer sg13g2_buf_2 (2.6 fF) and the outputs a user's flop, each with about
# 10 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.013 [get_ports ring_rst]
set_load 0.010 [get_ports {code[*] over valid}]

# Time the frozen ring
# The ring and the counters stop at least 0.4 ns before the falling edge. done guarantees it, because
# the analog side raises done 0.4 ns after the freeze.
set freeze_lead 0.4
set_input_delay -clock clk -max [expr {$half_period - $freeze_lead}] [get_ports {tap[*]}]

# Exception: the last lap clock edge comes at least 0.4 ns before the falling edge, so each path from
# a counter (or from tap[0] and tap[4] as data) into the capture is held to 0.4 ns.
set_max_delay $freeze_lead -from [get_clocks {tap0 tap4}] -to [get_clocks clk]

# Exception: hold into the capture is not a real check, because the counters and taps do not move
# after the freeze until ring_rst rises after the capture.
set_false_path -hold -from [get_clocks {tap0 tap4}] -to [get_clocks clk]
set_false_path -hold -from [get_ports {tap[*]}]

# Exception: ring_rst only changes while the ring is held, rising after the capture and falling at the
# rising edge before the ring starts, so the counters' clear has no recovery or removal race.
set_false_path -from [get_clocks clk] -to [get_clocks {tap0 tap4}]

# Bound the ring reset
# Each edge of ring_rst must leave the logic within this time of the clock edge that launches it. The
# fall must release the ring before the earliest core edge, less the kit buffer and 0.3 ns for
# mismatch. The same bound on the rise leaves the analog side over 3 ns of high reset, where clearing
# done takes at most 2.49 ns (ss_hot, same scratch deck).
set ring_rst_latest [expr {$earliest_edge - $reset_buffer - 0.3}]
set_output_delay -clock clk -max [expr {$half_period - $ring_rst_latest}] [get_ports ring_rst]
set_output_delay -clock clk -clock_fall -max [expr {$half_period - $ring_rst_latest}] -add_delay \
  [get_ports ring_rst]
set_output_delay -clock clk -clock_fall -min [expr {-$ring_rst_earliest}] -add_delay [get_ports ring_rst]

# Time the flags
# sign and done settle with the taps. They fall only after ring_rst rises, at the earliest 0.142 ns
# after it at ff_cold (sign with both core outputs already low, done over 1 ns later), from the same
# scratch deck, so their hold counts from the earliest ring_rst.
set flag_release 0.142
set_input_delay -clock clk -max [expr {$half_period - $freeze_lead}] [get_ports {sign done}]
set_input_delay -clock clk -clock_fall -min [expr {$ring_rst_earliest + $flag_release}] -add_delay \
  [get_ports {sign done}]

# Release the reset
# Exception: rst_n is asserted asynchronously and released through two flops on clk, so only its raw
# path into the synchronizer is false. The synchronizer's output keeps its recovery and removal checks.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Time the outputs
# A user's flop on the rising edge gets 4 ns of the period and no hold requirement.
set_output_delay -clock clk -max 4.0 [get_ports {code[*] over valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] over valid}]
