Ramtick logic co-simulation smoke test

.param vdd=1.2
.param threshold={vdd/2}

* Ring taps from a step count
* v(steps) holds the number of ring steps plus one half, so floor() is exact.
.func lower_tap(n, k) {vdd * u(7.5 - ((n - k - 1) - 16 * floor((n - k - 1) / 16)))}

* Clock, reset and core flags
vclk clk_a 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
vrst rst_n_a 0 pwl(0 0 3n 0 3.05n {vdd})

* Conversions from each rising edge at 10 ns intervals, window open 1 ns later
* Reset is released at 3 ns, and the synchronizer lets the first conversion start at 30 ns.
* Each count includes the 4 steps of the zero offset that the logic removes.
*   30 ns  25 steps of 62 ps  vinp above vinn   code 21
*   40 ns  44 steps of 62 ps  vinp below vinn   code -41
*   50 ns 100 steps of 18 ps  vinp below vinn   code -97
*   60 ns 154 steps of 18 ps  vinp above vinn   code 127, over
*   70 ns  one core silent     vinp below vinn   code -128, over
*   80 ns   0 steps                              code 0
*   90 ns  13 steps of 62 ps                     code 9
vsteps steps 0 pwl(
+ 0 0.5
+ 31n 0.5 32.55n 25.5 36n 25.5 36.001n 0.5
+ 41n 0.5 43.728n 44.5 46n 44.5 46.001n 0.5
+ 51n 0.5 52.8n 100.5 56n 100.5 56.001n 0.5
+ 61n 0.5 63.772n 154.5 66n 154.5 66.001n 0.5
+ 71n 0.5 75.3n 239.39 76n 239.39 76.001n 0.5
+ 91n 0.5 91.806n 13.5 96n 13.5 96.001n 0.5)
vsign sign_a 0 pwl(0 0
+ 41n 0 41.01n {vdd} 46n {vdd} 46.01n 0
+ 51n 0 51.01n {vdd} 56n {vdd} 56.01n 0
+ 71n 0 71.01n {vdd} 76n {vdd} 76.01n 0)
vdone done_a 0 pwl(0 0
+ 32.55n 0 32.56n {vdd} 36n {vdd} 36.01n 0
+ 43.728n 0 43.738n {vdd} 46n {vdd} 46.01n 0
+ 52.8n 0 52.81n {vdd} 56n {vdd} 56.01n 0
+ 63.772n 0 63.782n {vdd} 66n {vdd} 66.01n 0
+ 81n 0 81.01n {vdd} 86n {vdd} 86.01n 0
+ 91.806n 0 91.816n {vdd} 96n {vdd} 96.01n 0)

* Force the start pattern while ring_rst is high
.func held(n, k) {lower_tap(n, k) * (1 - u(v(ring_rst_a) - threshold))}
btap0  tap0_a  0 v = held(floor(v(steps)), 0)
btap1  tap1_a  0 v = held(floor(v(steps)), 1)
btap2  tap2_a  0 v = held(floor(v(steps)), 2)
btap3  tap3_a  0 v = held(floor(v(steps)), 3)
btap4  tap4_a  0 v = held(floor(v(steps)), 4)
btap5  tap5_a  0 v = held(floor(v(steps)), 5)
btap6  tap6_a  0 v = held(floor(v(steps)), 6)
btap7  tap7_a  0 v = held(floor(v(steps)), 7)
btap8  tap8_a  0 v = vdd - v(tap0_a)
btap9  tap9_a  0 v = vdd - v(tap1_a)
btap10 tap10_a 0 v = vdd - v(tap2_a)
btap11 tap11_a 0 v = vdd - v(tap3_a)
btap12 tap12_a 0 v = vdd - v(tap4_a)
btap13 tap13_a 0 v = vdd - v(tap5_a)
btap14 tap14_a 0 v = vdd - v(tap6_a)
btap15 tap15_a 0 v = vdd - v(tap7_a)

* Bridges into the logic
.model to_logic adc_bridge(in_low={threshold} in_high={threshold} rise_delay=10p fall_delay=10p)
ain [clk_a rst_n_a tap15_a tap14_a tap13_a tap12_a tap11_a tap10_a tap9_a tap8_a
+ tap7_a tap6_a tap5_a tap4_a tap3_a tap2_a tap1_a tap0_a sign_a done_a]
+ [clk rst_n tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 sign done] to_logic

* Conversion logic in Icarus
* The model card reads ramtick_cosim.vvp from the working folder, where the
* control block copies it before the transient starts.
.include $ROOT/build/rtl/ramtick_cosim.inc
alogic [clk rst_n tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 sign done]
+ [ring_rst code7 code6 code5 code4 code3 code2 code1 code0 over valid] ramtick_logic_cosim

* Bridges back to analog
* An unknown output is driven to -1 V, outside both rails, so it cannot pass for a level.
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=-1 input_load=1f t_rise=20p t_fall=20p)
aout [ring_rst code7 code6 code5 code4 code3 code2 code1 code0 over valid]
+ [ring_rst_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a over_a valid_a]
+ to_analog

* Read the code as a number
bcode code_value 0 v = (-128 * v(code7_a) + 64 * v(code6_a) + 32 * v(code5_a) + 16 * v(code4_a)
+ + 8 * v(code3_a) + 4 * v(code2_a) + 2 * v(code1_a) + v(code0_a)) / vdd
blowest lowest 0 v = min(min(min(min(v(ring_rst_a), v(code7_a)), min(v(code6_a), v(code5_a))),
+ min(min(v(code4_a), v(code3_a)), min(v(code2_a), v(code1_a)))),
+ min(min(v(code0_a), v(over_a)), v(valid_a)))

.control
set num_threads=1

* Copy the compiled logic into the working folder
shell cp "$ROOT/build/rtl/ramtick_cosim.vvp" .
save clk_a code_value lowest over_a valid_a ring_rst_a
tran 2p 106n 0 2p

* Sample each result 4 ns after it lands
meas tran code_1 find v(code_value) at=44n
meas tran code_2 find v(code_value) at=54n
meas tran code_3 find v(code_value) at=64n
meas tran code_4 find v(code_value) at=74n
meas tran code_5 find v(code_value) at=84n
meas tran code_6 find v(code_value) at=94n
meas tran code_7 find v(code_value) at=104n
meas tran over_1 find v(over_a) at=44n
meas tran over_4 find v(over_a) at=74n
meas tran over_5 find v(over_a) at=84n
meas tran valid_0 find v(valid_a) at=34n
meas tran valid_1 find v(valid_a) at=44n
meas tran ring_rst_low find v(ring_rst_a) at=42n
meas tran ring_rst_high find v(ring_rst_a) at=47n
meas tran ring_rst_delay trig v(clk_a) val=0.6 fall=5 targ v(ring_rst_a) val=0.6 rise=3
meas tran lowest_output min v(lowest) from=1n to=106n
.endc

.end
