* Ramtick routed logic hookup for whole-circuit benches
* The deck copies the vvp of its Liberty corner to ramtick_gate_cosim.vvp, with that corner's SDF beside
* it, in .control before the analysis: build/gate/ramtick_gate_slow.vvp and ramtick_logic_slow.sdf at
* 1.08 V, build/gate/ramtick_gate_fast.vvp and ramtick_logic_fast.sdf at 1.32 V (make gate-logic).

.param threshold={vdd/2}

* Bridges into the logic at half the supply
.model to_logic adc_bridge(in_low={threshold} in_high={threshold} rise_delay=1p fall_delay=1p)
Ain [clk rst_n tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 sign done]
+ [d_clk d_rst_n d_tap15 d_tap14 d_tap13 d_tap12 d_tap11 d_tap10 d_tap9 d_tap8
+ d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0 d_sign d_done] to_logic

* Routed logic in Icarus
.include $ROOT/build/gate/ramtick_gate_cosim.inc
Alogic [d_clk d_rst_n d_tap15 d_tap14 d_tap13 d_tap12 d_tap11 d_tap10 d_tap9 d_tap8
+ d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0 d_sign d_done]
+ [d_ring_rst d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_over d_valid]
+ ramtick_logic_gate_cosim

* Bridges back to analog
* An unknown output is driven to -1 V so that it cannot pass for a level.
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=-1 input_load=1f t_rise=20p t_fall=20p)
Aout [d_ring_rst d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_over d_valid]
+ [ring_rst_a code7 code6 code5 code4 code3 code2 code1 code0 over valid] to_analog

* Code as a number and the lowest logic level
Bcode code_value 0 V = (-128 * v(code7) + 64 * v(code6) + 32 * v(code5) + 16 * v(code4)
+ + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd}
Blowest lowest 0 V = min(min(min(min(v(ring_rst_a), v(code7)), min(v(code6), v(code5))),
+ min(min(v(code4), v(code3)), min(v(code2), v(code1)))),
+ min(min(v(code0), v(over)), v(valid)))
