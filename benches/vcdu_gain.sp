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
* The first four conversions hold the first inputs and are not measured. The bias settles from its
* operating point over them, and at ss, 0 C the first conversion is 70 to 80 ps late.
Rinp inp_pin vinp 1k
Rinn inn_pin vinn 1k
Vinp inp_pin 0 PWL(0n 0.1500 50.5n 0.1500 50.6n 0.1600 60.5n 0.1600 60.6n 0.1700
+ 70.5n 0.1700 70.6n 0.1800 80.5n 0.1800 80.6n 0.1900 90.5n 0.1900 90.6n 0.2000
+ 100.5n 0.2000 100.6n 0.2100 110.5n 0.2100 110.6n 0.2200 120.5n 0.2200 120.6n 0.2300
+ 130.5n 0.2300 130.6n 0.2400 140.5n 0.2400 140.6n 0.2500 150.5n 0.2500 150.6n 0.2600
+ 160.5n 0.2600 160.6n 0.2700 170.5n 0.2700 170.6n 0.2800 180.5n 0.2800 180.6n 0.2900
+ 190.5n 0.2900 190.6n 0.3000 200.5n 0.3000 200.6n 0.3100 210.5n 0.3100 210.6n 0.3200
+ 220.5n 0.3200 220.6n 0.3300 230.5n 0.3300 230.6n 0.3400 240.5n 0.3400 240.6n 0.3500)
Vinn inn_pin 0 PWL(0n 0.3500 50.5n 0.3500 50.6n 0.3400 60.5n 0.3400 60.6n 0.3300
+ 70.5n 0.3300 70.6n 0.3200 80.5n 0.3200 80.6n 0.3100 90.5n 0.3100 90.6n 0.3000
+ 100.5n 0.3000 100.6n 0.2900 110.5n 0.2900 110.6n 0.2800 120.5n 0.2800 120.6n 0.2700
+ 130.5n 0.2700 130.6n 0.2600 140.5n 0.2600 140.6n 0.2500 150.5n 0.2500 150.6n 0.2400
+ 160.5n 0.2400 160.6n 0.2300 170.5n 0.2300 170.6n 0.2200 180.5n 0.2200 180.6n 0.2100
+ 190.5n 0.2100 190.6n 0.2000 200.5n 0.2000 200.6n 0.1900 210.5n 0.1900 210.6n 0.1800
+ 220.5n 0.1800 220.6n 0.1700 230.5n 0.1700 230.6n 0.1600 240.5n 0.1600 240.6n 0.1500)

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
tran 2p 256n 0 5p

* the run folder is the working directory
set wr_singlescale
set wr_vecnames
wrdata vcdu_gain.dat v(clk) v(outp) v(outn) v(vinp) v(vinn)
.endc
.end
