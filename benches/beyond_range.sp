Ramtick conversions beyond and below the input range with the routed logic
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

* Inputs
* Conversion k starts at start + k * period, and its inputs change 4.9 ns earlier, in the clock-low phase.
* The first conversion holds vinp at the supply, so that only core n fires and the ring runs until the
* falling edge; it gives the stage delay and is not recorded. Conversions 1 to 6 hold one input at
* 0.35 V and take the other below range to 0.10, 0.05 and 0 V, vinn first, so that its core fires as
* early as it can. Conversions 7 to 19 hold vinn at 0.15 V and step vinp from 0.33 V to 0.45 V in 10 mV
* steps, from 20 mV inside full scale to 100 mV beyond it, and conversions 20 to 32 do the same with the
* inputs swapped.
Vp inp_source 0 PWL(0 {vdd} 35n {vdd} 35.1n 0.35 65n 0.35 65.1n 0.10 75n 0.10 75.1n 0.05 85n 0.05 85.1n 0.00
+ 95n 0.00 95.1n 0.33 105n 0.33 105.1n 0.34 115n 0.34 115.1n 0.35 125n 0.35 125.1n 0.36
+ 135n 0.36 135.1n 0.37 145n 0.37 145.1n 0.38 155n 0.38 155.1n 0.39 165n 0.39 165.1n 0.40
+ 175n 0.40 175.1n 0.41 185n 0.41 185.1n 0.42 195n 0.42 195.1n 0.43 205n 0.43 205.1n 0.44
+ 215n 0.44 215.1n 0.45 225n 0.45 225.1n 0.15)
Vn inn_source 0 PWL(0 0.15 35n 0.15 35.1n 0.10 45n 0.10 45.1n 0.05 55n 0.05 55.1n 0.00 65n 0.00 65.1n 0.35
+ 95n 0.35 95.1n 0.15 225n 0.15 225.1n 0.33 235n 0.33 235.1n 0.34 245n 0.34 245.1n 0.35
+ 255n 0.35 255.1n 0.36 265n 0.36 265.1n 0.37 275n 0.37 275.1n 0.38 285n 0.38 285.1n 0.39
+ 295n 0.39 295.1n 0.40 305n 0.40 305.1n 0.41 315n 0.41 315.1n 0.42 325n 0.42 325.1n 0.43
+ 335n 0.43 335.1n 0.44 345n 0.44 345.1n 0.45)
Rp inp_source vinp 1k
Rn inn_source vinn 1k

* Converter on transistors
Xdut vdd vss vinp vinn clk ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sign done ring_rst_a ramtick

* Routed logic through d_cosim
* The placed and routed netlist runs on the kit's cell models with its delays from the Liberty corner
* that matches the supply (slow at 1.08 V, fast at 1.32 V), clock tree and wires included, so the
* capture of done and of the lap counters and the release of ring_rst happen as routed.
.include common/logic_gate_cosim.sp

.control
* Pick the routed logic's corner from the supply
let supply = @vdd[dc]
if abs(supply - 1.08) lt 1m
  shell cp "$ROOT/build/gate/ramtick_gate_slow.vvp" ramtick_gate_cosim.vvp
  shell cp "$ROOT/build/gate/ramtick_logic_slow.sdf" .
else
  if abs(supply - 1.32) lt 1m
    shell cp "$ROOT/build/gate/ramtick_gate_fast.vvp" ramtick_gate_cosim.vvp
    shell cp "$ROOT/build/gate/ramtick_logic_fast.sdf" .
  else
    echo "beyond_range: the routed logic has delays for 1.08 V and 1.32 V only, not $&supply V"
    quit 1
  end
end
save code_value over lowest inp_source inn_source tap0 xdut.outp xdut.outn

* Keep the default truncation tolerance, and integrate with the trapezoidal rule, as in the ramp
* The step is held to the 20 ps output delay of the logic's model card. d_cosim cannot take back a
* step, and a logic output that falls more than that delay inside a step makes it cut the step, after
* which ngspice may retry short of the output (time reversal in the Icarus shim).
set xtrtol=7
option method=trap

* Run the sweeps beyond full scale at the slow corners only
* There the late core edge comes nearest to the capture. At the fast corners the run stops after the
* inputs below range, where a core fires earliest against the release of ring_rst.
if supply lt 1.2
  let conversions = 33
  tran 0.5n 376n 0 20p
else
  let conversions = 7
  tran 0.5n 126n 0 20p
end
let half = supply / 2

* Stage delay from two laps of tap0 in the first conversion
let tap_first = -1
let tap_third = -1
meas tran tap_first when v(tap0)=$&half rise=1 from=30n to=35n > /dev/null
meas tran tap_third when v(tap0)=$&half rise=3 from=30n to=35n > /dev/null
let stage_ps = (tap_third - tap_first) / 32 * 1e12
let stage_found = (tap_first gt 0) and (tap_third gt tap_first)

* Record each conversion
* The gap is outp's edge less outn's, so it is positive when vinp is above vinn. The logic's wrapper
* takes the code through the user's flop, so it is read two periods after the conversion started. A
* measure that found no edge spoils its line.
let k = 1
while k < conversions
  let ts = 30n + k * 10n
  let te = ts + 5n
  let tr = ts + 2n
  let tc = ts + 25n
  let edge_p = -1
  let edge_n = -1
  meas tran edge_p when v(xdut.outp)=$&half rise=1 from=$&ts to=$&te > /dev/null
  meas tran edge_n when v(xdut.outn)=$&half rise=1 from=$&ts to=$&te > /dev/null
  meas tran vp find v(inp_source) at=$&tr > /dev/null
  meas tran vn find v(inn_source) at=$&tr > /dev/null
  meas tran code_read find v(code_value) at=$&tc > /dev/null
  meas tran over_read find v(over) at=$&tc > /dev/null
  let gap_ps = (edge_p - edge_n) * 1e12
  let cv = floor(code_read + 0.5)
  let ov = floor(over_read / supply + 0.5)
  if stage_found and (edge_p gt 0) and (edge_n gt 0)
    echo "$&vp $&vn $&gap_ps $&stage_ps $&cv $&ov" >> beyond_range_codes.txt
  else
    echo "x x x x x x" >> beyond_range_codes.txt
  end
  let k = k + 1
end

* Spoil the record if any logic output went unknown
let run_end = 30n + (conversions + 2) * 10n - 4n
meas tran lowest_seen min v(lowest) from=20n to=$&run_end > /dev/null
if lowest_seen lt -0.5
  echo "x x x x x x" >> beyond_range_codes.txt
end

* Print the simulation's cost
rusage all
.endc
.end
