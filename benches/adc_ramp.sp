Ramtick whole-circuit ramp conversion
.include ../circuit/ramtick.spice

.param start=30n period=10n conversions=128

* Supply, bias and clock
VDD vdd 0 {vdd}
VSS vss 0 0
Ibias vdd ibias 10u
Vclk clk_source 0 PULSE(0 {vdd} 0 50p 50p 4.95n {period})
Rclk clk_source clk 50
* Release reset before the second clock edge, so that the synchronizer lets the first conversion
* start at 30 ns
Vrst rst_n 0 PWL(0 0 2n 0 2.05n {vdd})

* Ramp from -200 to +200 mV in 128 conversions
* The ramp is continuous. Conversion k, started at start + k * period, sees
* exactly -200 + k * 400 / 127 mV when its ramps are 1.8 ns old.
.param ramp_begin={start + 1.8n} ramp_end={start + (conversions - 1) * period + 1.8n}
Vp inp_source 0 PWL(0 0.15 {ramp_begin} 0.15 {ramp_end} 0.35)
Vn inn_source 0 PWL(0 0.35 {ramp_begin} 0.35 {ramp_end} 0.15)
Rp inp_source vinp 1k
Rn inn_source vinn 1k

* Converter on transistors
Xdut vdd vss vinp vinn clk ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sign done ring_rst_a ramtick

* Conversion logic through d_cosim
.include common/logic_cosim.sp

* Input record
Bdiff input_diff 0 V = v(inp_source) - v(inn_source)

.control
shell cp "$ROOT/build/rtl/ramtick_cosim.vvp" .
save code_value over valid lowest input_diff vdd

* Keep the default truncation tolerance
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present, which doubles the ramp's
* time points. The bridges and the logic here are digital, so the default suffices.
set xtrtol=7

* Integrate the ramp with the trapezoidal rule
* Gear's damping delays the ring's edges, so at reltol 1e-4 it put 4 of 29 conversions one code off
* a run at reltol 1e-5, and the trapezoidal rule 1 of 29, with a quarter fewer time points.
option method=trap
tran 0.5n 1320n

* Read every conversion one period after it started
linearize code_value over valid lowest input_diff vdd
let supply = vdd[0]
let k = 0
while k < 128
  let ts = 30n + k * 10n
  let ir = floor((ts + 1.8n) / 0.5n + 0.5)
  let io = floor((ts + 15n) / 0.5n + 0.5)
  let vd = input_diff[ir]
  let cv = code_value[io]
  let ov = floor(over[io] / supply + 0.5)
  let va = floor(valid[io] / supply + 0.5)
  echo "$&vd $&cv $&ov $&va" >> adc_ramp_codes.txt
  let k = k + 1
end

* Spoil the record if any logic output went unknown
let lowest_seen = vecmin(lowest[40,2619])
if lowest_seen < -0.5
  echo "x x x x" >> adc_ramp_codes.txt
end

* Print the simulation's cost
rusage all
.endc
.end
