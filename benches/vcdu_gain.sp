VCDU pair time gain over the full input range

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
Vinp inp_pin 0 PWL(0n 0.1500 10.5n 0.1500 10.6n 0.1500 20.5n 0.1500 20.6n 0.1600 30.5n 0.1600
+ 30.6n 0.1700 40.5n 0.1700 40.6n 0.1800 50.5n 0.1800 50.6n 0.1900 60.5n 0.1900
+ 60.6n 0.2000 70.5n 0.2000 70.6n 0.2100 80.5n 0.2100 80.6n 0.2200 90.5n 0.2200
+ 90.6n 0.2300 100.5n 0.2300 100.6n 0.2400 110.5n 0.2400 110.6n 0.2500 120.5n 0.2500
+ 120.6n 0.2600 130.5n 0.2600 130.6n 0.2700 140.5n 0.2700 140.6n 0.2800 150.5n 0.2800
+ 150.6n 0.2900 160.5n 0.2900 160.6n 0.3000 170.5n 0.3000 170.6n 0.3100 180.5n 0.3100
+ 180.6n 0.3200 190.5n 0.3200 190.6n 0.3300 200.5n 0.3300 200.6n 0.3400 210.5n 0.3400
+ 210.6n 0.3500)
Vinn inn_pin 0 PWL(0n 0.3500 10.5n 0.3500 10.6n 0.3500 20.5n 0.3500 20.6n 0.3400 30.5n 0.3400
+ 30.6n 0.3300 40.5n 0.3300 40.6n 0.3200 50.5n 0.3200 50.6n 0.3100 60.5n 0.3100
+ 60.6n 0.3000 70.5n 0.3000 70.6n 0.2900 80.5n 0.2900 80.6n 0.2800 90.5n 0.2800
+ 90.6n 0.2700 100.5n 0.2700 100.6n 0.2600 110.5n 0.2600 110.6n 0.2500 120.5n 0.2500
+ 120.6n 0.2400 130.5n 0.2400 130.6n 0.2300 140.5n 0.2300 140.6n 0.2200 150.5n 0.2200
+ 150.6n 0.2100 160.5n 0.2100 160.6n 0.2000 170.5n 0.2000 170.6n 0.1900 180.5n 0.1900
+ 180.6n 0.1800 190.5n 0.1800 190.6n 0.1700 200.5n 0.1700 200.6n 0.1600 210.5n 0.1600
+ 210.6n 0.1500)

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
tran 2p 226n 0 5p

* the run folder is the working directory
set wr_singlescale
set wr_vecnames
wrdata vcdu_gain.dat v(clk) v(outp) v(outn) v(vinp) v(vinn)
.endc
.end
