Ramtick supply power while converting
.include ../circuit/ramtick.spice

.param start=30n period=10n conversions=16

* Supply, bias and clock
VDD vdd 0 {vdd}
VSS vss 0 0
Ibias vdd ibias 10u
Vclk clk_source 0 PULSE(0 {vdd} 0 50p 50p 4.95n {period})
Rclk clk_source clk 50
* Release reset before the second clock edge, so that the synchronizer lets the first conversion
* start at 30 ns
Vrst rst_n 0 PWL(0 0 2n 0 2.05n {vdd})

* Full-scale sine, then zero, then one input beyond reach
* Sixteen conversions of a 49.71 MHz sine at -0.5 dBFS of the ±200 mV full scale, as in the model's
* ENOB record, then eight with both inputs at 0.25 V, then eight with vinp at 0.7 V, where its core
* never fires and the ring runs until the falling edge. Each input changes in a clock-low phase.
.param amplitude={0.1 * pow(10, -0.025)} frequency=49.71e6
.param zero_start={start + conversions * period} beyond_start={zero_start + 8 * period}
.param stop={beyond_start + 8 * period}
Vgate sine_gate 0 PWL(0 1 {zero_start - 4n} 1 {zero_start - 3.9n} 0)
Vstep step 0 PWL(0 0.25 {beyond_start - 4n} 0.25 {beyond_start - 3.9n} 0.7)
Bp inp_source 0 V = v(step) + v(sine_gate) * {amplitude} * sin(2 * pi * {frequency} * (time - {start}))
Bn inn_source 0 V = 0.25 - v(sine_gate) * {amplitude} * sin(2 * pi * {frequency} * (time - {start}))
Rp inp_source vinp 1k
Rn inn_source vinn 1k

* Converter on transistors
Xdut vdd vss vinp vinn clk ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sign done ring_rst_a ramtick

* Conversion logic through d_cosim
.include common/logic_cosim.sp

.control
shell cp "$ROOT/build/rtl/ramtick_cosim.vvp" .
save vdd#branch vdd lowest

* Keep the default truncation tolerance, as in the ramp
set xtrtol=7
tran 0.5n 350n

* Average each input over whole periods
* The sine's figure is the one that the power row judges. The times are those of the parameters above,
* written out because the control block does not read parameters.
meas tran sine_current avg vdd#branch from=30n to=190n
meas tran zero_current avg vdd#branch from=190n to=270n
meas tran beyond_current avg vdd#branch from=270n to=350n
meas tran lowest_level min lowest from=30n to=350n
let supply = vdd[0]
let power_mw = -sine_current * supply * 1e3
let power_zero_mw = -zero_current * supply * 1e3
let power_beyond_mw = -beyond_current * supply * 1e3
if lowest_level < -0.5
  echo "logic output unknown during the power run"
  let power_mw = 1e3
  let power_zero_mw = 1e3
  let power_beyond_mw = 1e3
end
echo "power_mw = $&power_mw"
echo "power_zero_mw = $&power_zero_mw"
echo "power_beyond_mw = $&power_beyond_mw"
.endc
.end
