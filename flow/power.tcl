# Ramtick logic power at the typical Liberty

# Load the routed design
# The constraints are read for the ports' drivers and loads. Their slow ring is replaced below.
read_liberty $::env(RAMTICK_LIBERTY)
read_db $::env(RAMTICK_ODB)
read_sdc $::env(RAMTICK_SDC)
read_spef $::env(RAMTICK_SPEF)

# Run the lap clocks at their mean rate
# The ring runs only while the window is open, from the first core edge to T0 after the second. At tt
# and full scale that is 0.87 ns of time difference (4.35 ps/mV, vcdu_gain) and 0.14 ns of T0, so each
# lap clock is given the period of a 32.60 ps stage (ring_stage, gro_tdc schematic) stretched to one
# window of 1 ns in every 10 ns. An input beyond range keeps the ring running up to the falling edge.
# OpenSTA takes a clock's activity from its period and refuses set_power_activity on clock ports.
set stage 0.03260
set window_fraction 0.1
set lap [expr {16 * $stage / $window_fraction}]
create_clock -name tap0 -period $lap -waveform [list 0 [expr {$lap / 2}]] [get_ports {tap[0]}]
create_clock -name tap4 -period $lap -waveform [list [expr {$lap / 4}] [expr {3 * $lap / 4}]] \
  [get_ports {tap[4]}]
set_propagated_clock [all_clocks]

# Set the input activity
# Densities are transitions per ns. The data taps follow the ring like the lap clocks, sign and done
# toggle at most twice a conversion, and rst_n is held.
set_power_activity -input_ports [get_ports {tap[1] tap[2] tap[3] tap[5] tap[6] tap[7]}] \
  -density [expr {2.0 / $lap}]
set_power_activity -input_ports [get_ports {sign done}] -density 0.2
set_power_activity -input_ports [get_ports rst_n] -density 0.0

puts "== power"
report_power -digits 4
