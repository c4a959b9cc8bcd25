# Ramtick logic constraints

# Clock the logic
# sign and done are sampled on the falling edge and the code is registered on the rising edge.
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
#   done_lead      least delay from the ring's freeze to done at the port, the smaller of the pair:
#                  ring_freeze gave 0.438 ns at ss_cold, 0.442 ns at ss_hot, 0.192 ns at ff_cold and
#                  0.202 ns at ff_hot on the gro_tdc schematic, and the bound keeps the smaller 0.426
#                  and 0.189 ns of the ring before its switches were widened
#   done_latest    latest done at the port for an input in range: a core edge at 3.6 ns raised done
#                  at 4.66 ns at ss_cold (gro_tdc schematic), taken for the fast pair too
#   ring_rst_earliest  least delay from the falling clock edge to ring_rst, held by the -min output
#                  delay below
#   done_sampled   bound on the clk latency at the flop that samples done, plus its hold time, so
#                  the latest done that it can still read high; logic_flow.py checks it on the
#                  routed tree
# The reset buffer figures come from a scratch deck of gro_tdc driven through the kit buffer (signoff
# sim at each of the four corners, schematic), which is not kept in the project.
set analog {
  slow {stage 0.05062 earliest_edge 2.242 reset_buffer 0.107 done_lead 0.426 done_latest 4.66
        ring_rst_earliest 0.8 done_sampled 0.45}
  fast {stage 0.02245 earliest_edge 1.760 reset_buffer 0.052 done_lead 0.189 done_latest 4.66
        ring_rst_earliest 0.4 done_sampled 0.25}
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

# Clock the capture of the frozen ring
# done rises once a conversion, placed here at the falling clk edge. Its late source latency is the
# latest done that the falling-edge sample can still read high, so the hold of each done-clocked flop
# against ring_rst is taken at the latest capture that counts. The early latency stays zero, so the
# paths into the capture are not eased by it.
create_clock -name done -period 10.0 -waveform [list $half_period [expr {$half_period + 2.0}]] \
  [get_ports done]
set_clock_latency -source -early 0.0 [get_clocks done]
set_clock_latency -source -late $done_sampled [get_clocks done]

# Drive and load the ports
# Taps, sign and done come from the output inverters of gro_tdc, which are at least as strong as
# sg13g2_inv_1. ring_rst drives the kit buffer sg13g2_buf_2 (2.6 fF) and the outputs a user's flop, each
# with about 10 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {tap[*] sign done}]
set_load 0.013 [get_ports ring_rst]
set_load 0.010 [get_ports {code[*] over valid}]

# Time the capture of the frozen ring
# Exception: the ring freezes at least done_lead before done rises at the port. The bound covers both
# lap counters and every tap as though each moved right at the freeze, which only the taps and the
# counter that the decoder does not read can do; the counter it reads had its last edge at least four
# stages earlier. Both clock trees' latencies stay in the paths.
set_max_delay $done_lead -from [get_clocks {tap0 tap4}] -to [get_clocks done]
set_max_delay $done_lead -from [get_ports {tap[*]}] -to [get_clocks done]

# Exception: between done and the next start the counters change only through ring_rst's clear, so the
# lap clocks' own edges set no hold at the capture. That clear is timed as a hold from clk: ring_rst
# rises from the falling edge through capture_toggle, and the counters' clear arcs carry it to the
# done-clocked flops, which it must reach after their capture at the done clock's late latency.
set_false_path -hold -from [get_clocks {tap0 tap4}] -to [get_clocks done]

# Launch the taps with the ring
# Each tap moves at the latest at the freeze, as tap[0] does. They return to the start pattern only
# after ring_rst rises and passes the kit buffer, and the delay through the ring is left out of that
# bound. tap[0] launches as its own clock, and tap[15:8] are not read.
set_input_delay -clock tap0 -max 0.0 [get_ports {tap[1] tap[2] tap[3] tap[4] tap[5] tap[6] tap[7]}]
set_input_delay -clock clk -clock_fall -min [expr {$ring_rst_earliest + $reset_buffer}] -add_delay \
  [get_ports {tap[*]}]

# Time the flags
# sign and done are read on the falling edge with the routed latency at their flop. They fall only
# after ring_rst rises, at the earliest 0.142 ns after it at ff_cold (sign with both core outputs
# already low, done over 1 ns later), from the same scratch deck as the reset buffer.
set flag_release 0.142
set_input_delay -clock clk -max $done_latest [get_ports {sign done}]
set_input_delay -clock clk -clock_fall -min [expr {$ring_rst_earliest + $flag_release}] -add_delay \
  [get_ports {sign done}]

# Exception: done's own edge as data is the input delay above, not the done clock.
set_false_path -from [get_clocks done] -to [get_clocks clk] -through [get_ports done]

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

# Exception: ring_rst's clear of the lap counters is bounded against the ring, whose lap clocks have no
# fixed phase to clk. The release must reach the counters within ring_rst_latest of its clock edge,
# before the earliest core edge starts the ring, and not before the ring's last lap edge, which comes
# before ring_rst rises and is at least half a period less ring_rst_latest and the buffer before the
# next start.
set_max_delay $ring_rst_latest -from [get_clocks clk] -to [get_clocks {tap0 tap4}]
set_min_delay [expr {-($half_period - $ring_rst_latest - $reset_buffer)}] \
  -from [get_clocks clk] -to [get_clocks {tap0 tap4}]

# Release the reset
# Exception: rst_n is asserted asynchronously and released through two flops on clk, so only its raw
# path into the synchronizer is false. The synchronizer's release keeps its recovery and removal
# checks at every flop.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Exception: the synchronized reset falls only together with rst_n, never on a clk edge.
set_false_path -fall_through [get_nets reset_n]

# Time the outputs
# A user's flop on the rising edge gets 4 ns of the period and no hold requirement.
set_output_delay -clock clk -max 4.0 [get_ports {code[*] over valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] over valid}]
