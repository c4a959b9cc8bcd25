VCDU pair input offset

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
Vinp inp_pin 0 PWL(0n 0.2500 10.5n 0.2500 10.6n 0.2450 20.5n 0.2450 20.6n 0.2500 30.5n 0.2500
+ 30.6n 0.2550)
Vinn inn_pin 0 PWL(0n 0.2500 10.5n 0.2500 10.6n 0.2550 20.5n 0.2550 20.6n 0.2500 30.5n 0.2500
+ 30.6n 0.2450)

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
save v(clk) v(outp) v(outn) v(vinp) v(vinn)
tran 2p 46n 0 5p

* the run folder is the working directory
set wr_singlescale
set wr_vecnames
wrdata vcdu_offset.dat v(clk) v(outp) v(outn) v(vinp) v(vinn)
.endc
.end
