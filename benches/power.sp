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

* Ramp across the full scale in 16 conversions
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

.control
shell cp "$ROOT/build/rtl/ramtick_cosim.vvp" .
save vdd#branch vdd lowest

* Keep the default truncation tolerance, as in the ramp
set xtrtol=7
tran 0.5n 190n

* Average over whole periods
meas tran supply_current avg vdd#branch from=30n to=190n
meas tran lowest_level min lowest from=30n to=190n
let supply = vdd[0]
let power_mw = -supply_current * supply * 1e3
if lowest_level < -0.5
  echo "logic output unknown during the power run"
  let power_mw = 1e3
end
echo "power_mw = $&power_mw"
.endc
.end
