VCDU pair crossing delay of each core against its own input

.include ../../circuit/vcdu_pair.spice
.include sg13g2_stdcell.spice

* Supply and bias
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u

* Clock through 50 Ohm, 50 ps edges, first rising edge at 5 ns
Vclk clk_pin 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk clk_pin clk 50

* Held inputs through 1 kOhm, stepped in the clock-low phase
* vinp steps from 0.13 to 0.37 V with vinn at 0.25 V, then vinn steps the same way with vinp at 0.25 V.
* Four settling conversions come first, as in vcdu_gain, and one more where the swept core changes.
* The two sources are printed by core_delay.py --stimulus, whose table reader expects this sequence.
Rinp inp_pin vinp 1k
Rinn inn_pin vinn 1k
Vinp inp_pin 0 PWL(0n 0.1300 50.5n 0.1300 50.6n 0.1500
+ 60.5n 0.1500 60.6n 0.1700 70.5n 0.1700
+ 70.6n 0.1900 80.5n 0.1900 80.6n 0.2100
+ 90.5n 0.2100 90.6n 0.2300 100.5n 0.2300
+ 100.6n 0.2500 110.5n 0.2500 110.6n 0.2700
+ 120.5n 0.2700 120.6n 0.2900 130.5n 0.2900
+ 130.6n 0.3100 140.5n 0.3100 140.6n 0.3300
+ 150.5n 0.3300 150.6n 0.3500 160.5n 0.3500
+ 160.6n 0.3700 170.5n 0.3700 170.6n 0.2500)
Vinn inn_pin 0 PWL(0n 0.2500 170.5n 0.2500 170.6n 0.1300
+ 190.5n 0.1300 190.6n 0.1500 200.5n 0.1500
+ 200.6n 0.1700 210.5n 0.1700 210.6n 0.1900
+ 220.5n 0.1900 220.6n 0.2100 230.5n 0.2100
+ 230.6n 0.2300 240.5n 0.2300 240.6n 0.2500
+ 250.5n 0.2500 250.6n 0.2700 260.5n 0.2700
+ 260.6n 0.2900 270.5n 0.2900 270.6n 0.3100
+ 280.5n 0.3100 280.6n 0.3300 290.5n 0.3300
+ 290.6n 0.3500 300.5n 0.3500 300.6n 0.3700)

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
tran 2p 316n 0 5p

* the run folder is the working directory
set wr_singlescale
set wr_vecnames
wrdata core_delay.dat v(clk) v(outp) v(outn) v(vinp) v(vinn)
.endc
.end
