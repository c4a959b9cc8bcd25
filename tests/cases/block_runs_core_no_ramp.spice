* Core without a ramp node
.subckt vcdu_core vdd vss vin clk_int clkb_int iref vcasc vtail out
XM7 x vin tail vdd sg13_lv_pmos w=20u l=0.3u ng=4
.ends vcdu_core
