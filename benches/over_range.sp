Ramtick conversions with one input out of range
.include ../circuit/ramtick.spice

.param start=30n period=10n

* Supply, bias and clock
VDD vdd 0 {vdd}
VSS vss 0 0
Ibias vdd ibias 10u
Vclk clk_source 0 PULSE(0 {vdd} 0 50p 50p 4.95n {period})
Rclk clk_source clk 50
* Release reset before the second clock edge, so that the synchronizer lets the first conversion
* start at 30 ns
Vrst rst_n 0 PWL(0 0 2n 0 2.05n {vdd})

* Silent cores, then one input stepped beyond the ramp's reach
* Conversion k starts at start + k * period, and its inputs change 4.9 ns earlier, in the clock-low phase.
* The first two conversions hold one input at the supply, above the ramp's reach, and the other at -0.1 V.
* The next eighteen hold vinn at 0.25 V and step vinp from 0.35 V to 0.69 V in 20 mV steps, so its core
* fires later each time until it no longer fires before the falling edge.
.param low=-0.1
Vp inp_source 0 PWL(0 {vdd} 35n {vdd} 35.1n {low} 45n {low} 45.1n 0.35 55n 0.35
+ 55.1n 0.37 65n 0.37 65.1n 0.39 75n 0.39 75.1n 0.41 85n 0.41
+ 85.1n 0.43 95n 0.43 95.1n 0.45 105n 0.45 105.1n 0.47 115n 0.47
+ 115.1n 0.49 125n 0.49 125.1n 0.51 135n 0.51 135.1n 0.53 145n 0.53
+ 145.1n 0.55 155n 0.55 155.1n 0.57 165n 0.57 165.1n 0.59 175n 0.59
+ 175.1n 0.61 185n 0.61 185.1n 0.63 195n 0.63 195.1n 0.65 205n 0.65
+ 205.1n 0.67 215n 0.67 215.1n 0.69)
Vn inn_source 0 PWL(0 {low} 35n {low} 35.1n {vdd} 45n {vdd} 45.1n 0.25)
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
save code_value over lowest inp_source inn_source vdd

* Keep the default truncation tolerance, as in the ramp
set xtrtol=7
tran 0.5n 236n

* Read each conversion one period after it started
linearize code_value over lowest inp_source inn_source vdd
let supply = vdd[0]
let k = 0
while k < 20
  let ts = 30n + k * 10n
  let ir = floor((ts + 2n) / 0.5n + 0.5)
  let io = floor((ts + 15n) / 0.5n + 0.5)
  let vp = inp_source[ir]
  let vn = inn_source[ir]
  let cv = code_value[io]
  let ov = floor(over[io] / supply + 0.5)
  echo "$&vp $&vn $&cv $&ov" >> over_range_codes.txt
  let k = k + 1
end

* Spoil the record if any logic output went unknown
let lowest_seen = vecmin(lowest[40,451])
if lowest_seen < -0.5
  echo "x x x x" >> over_range_codes.txt
end
.endc
.end
