VCDU pair edge window at full scale

.include ../circuit/vcdu_pair.spice
.include sg13g2_stdcell.spice

* Supply and bias
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u

* Clock through 50 Ohm, 50 ps edges, first rising edge at 5 ns
Vclk clk_pin 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk clk_pin clk 50

* Held inputs through 1 kOhm, stepped in the clock-low phase
* The first conversion only settles the bias and is not measured.
Rinp inp_pin vinp 1k
Rinn inn_pin vinn 1k
Vinp inp_pin 0 PWL(0n 0.3500 10.5n 0.3500 10.6n 0.1500 20.5n 0.1500 20.6n 0.3500)
Vinn inn_pin 0 PWL(0n 0.1500 10.5n 0.1500 10.6n 0.3500 20.5n 0.3500 20.6n 0.1500)

Xdut vdd 0 vinp vinn clk ibias outp outn clk_int vcdu_pair

* TDC front-end loads, two kit inverter inputs on each output
Xloadp1 fp1 outp vdd 0 sg13g2_inv_1
Xloadp2 fp2 outp vdd 0 sg13g2_inv_1
Xloadn1 fn1 outn vdd 0 sg13g2_inv_1
Xloadn2 fn2 outn vdd 0 sg13g2_inv_1
Xloadc1 fc1 clk_int vdd 0 sg13g2_inv_1
Xloadc2 fc2 clk_int vdd 0 sg13g2_inv_1

* Wire estimates to the TDC, as in the converter
Coutp_wire outp 0 10f
Coutn_wire outn 0 10f
Cclk_int_wire clk_int 0 10f

.control
save v(clk) v(outp) v(outn)
tran 2p 36n 0 5p
let vh = 0.5*vecmax(v(clk))

* Clock pin edges of the two checked conversions, found on the samples
let rise_low = vecmin(time + (v(clk) lt vh) + (time lt 12n))
let fall_low = vecmin(time + (v(clk) gt vh) + (time lt rise_low + 1n))
let rise_high = vecmin(time + (v(clk) lt vh) + (time lt 22n))
let fall_high = vecmin(time + (v(clk) gt vh) + (time lt rise_high + 1n))

* First output sample at or above half supply inside each high phase
* A sample outside the phase or below the threshold is pushed 1 s late, so a core that never fired reads as 1 s.
let outside_low = (time lt rise_low) + (time gt fall_low)
let outside_high = (time lt rise_high) + (time gt fall_high)
let edge_p_low = vecmin(time + (v(outp) lt vh) + outside_low) - rise_low
let edge_n_low = vecmin(time + (v(outn) lt vh) + outside_low) - rise_low
let edge_p_high = vecmin(time + (v(outp) lt vh) + outside_high) - rise_high
let edge_n_high = vecmin(time + (v(outn) lt vh) + outside_high) - rise_high

* Figures
* larger of two is (a + b + |a - b|)/2
let latest_low = (edge_p_low + edge_n_low + abs(edge_p_low - edge_n_low))/2
let latest_high = (edge_p_high + edge_n_high + abs(edge_p_high - edge_n_high))/2
let latest = (latest_low + latest_high + abs(latest_low - latest_high))/2
let phase_low = fall_low - rise_low
let phase_high = fall_high - rise_high
let phase = (phase_low + phase_high - abs(phase_low - phase_high))/2
let edges_inside = latest lt phase
let latest_edge_ns = (latest + phase - abs(latest - phase))/2*1e9
print edges_inside
print latest_edge_ns
.endc
.end
