Deck with the includes that block_runs.py replaces

.include ../../circuit/vcdu_pair.spice
.include ../../circuit/vcdu_bias.spice
.include sg13g2_stdcell.spice
.include vcdu_core_ramp.spice

Vsupply vdd 0 {vdd}
.end
