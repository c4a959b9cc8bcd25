VCDU ramp current against ramp voltage

.include ../circuit/vcdu_pair.spice
.include sg13g2_stdcell.spice

* Supply and bias
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u

* Clock held high through 50 Ohm, so the transmission gate conducts
Vclk clk_pin 0 {vdd}
Rclk clk_pin clk 50

* Inputs through 1 kOhm at the top of the range
Vinp inp_pin 0 0.35
Rinp inp_pin vinp 1k
Vinn inn_pin 0 0.35
Rinn inn_pin vinn 1k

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

* Core p's ramp node, held by the bench
Vramp xdut.xcorep.ramp 0 0

.control
dc vramp 0 0.4 0.01
let iramp = i(vramp)
let i0 = iramp[0]
let deviation_pct = vecmax(100*abs(iramp - i0)/abs(i0))
let current_ua = i0*1e6
print current_ua
print deviation_pct
.endc
.end
