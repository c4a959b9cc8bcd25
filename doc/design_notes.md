# Design notes

Each entry is a failure met while the design was built, with its cause and the fix that went in. Figures name the bench and corner that gave them and come from the schematic unless stated.

## Conversion logic

**False unknowns in the logic testbench.** The bench reported 2581 failures on outputs that printed as known. Icarus 13 reports `$isunknown` of a concatenation of single-bit values as unknown. The outputs are now gathered on one wire vector before the check.

**Every flip-flop unknown at start.** The testbench set `rst_n` low in its declaration, which makes no edge, so `negedge rst_n` never fired. The bench now drives it low at time zero. Under d_cosim the shim moves inputs from x to 0, so the outputs are known from time zero there.

**A code of 5 read as `over` after a conversion with a silent core.** The behavioural ring in the bench took one more step after `ring_rst` rose, so the next conversion started away from the start pattern. The negative lap count was flagged as intended. The bench ring now steps only while `ring_rst` is low.

**A redundant flip-flop for the first whole conversion.** Forcing `valid` from the start flag went uncaught, because a second flag always equalled it at the rising edge. The second flag was removed.

**d_cosim adds 1 ns of delay by default.** The instance delay is separate from the bridges' delays and defaults to 1 ns. The model card sets `delay=10p`, and the smoke test checks that `ring_rst` follows the falling clock edge within 100 ps.

**ngspice hangs when the compiled logic is missing.** d_cosim lowercases its `sim_args` and does not expand `$ROOT` there, and ngspice never returns when the file cannot be opened. Every deck includes a model card from the build folder, so a missing build stops ngspice at parse time, and copies the compiled logic into its run folder before the transient.

## Ring oscillator TDC

**Stage at 85 ps with output-side window switches.** The first ring put each main inverter's window switch in series between the transistor and the output, as wide as the main device, so that no node is shared between stages. The loaded stage came to 85.1 ps at ss_cold and 86.3 ps at ss_hot (`ring_stage`), against 58 ps. The same stage with the switches shorted was 41 ps. Wider or narrower switches, other P/N ratios and halved main devices were all slower, because a switch next to the output adds its drain to the output load. The switches were moved to the rail side, one private pair per inverter at twice the main width, so that their drains load only the private node and the device driven by the ring sits next to the output. The stage is now 51.0 ps at ss_cold, 50.6 ps at ss_hot, 32.6 ps at tt, 22.5 ps at ff_cold and 23.8 ps at ff_hot (`ring_stage`, schematic). Three times the main width gave 46.0 ps at ss_cold but left only 20.3 ps at ff_cold and upset the start-stop balance, so twice was kept.

**A frozen stage bumped by its private switch node.** With rail-side switches, a device that turns on while the window is closed shares the charge of its private node with its output. The bump is a fraction of the supply set by the two capacitances, and the cross-coupled keeper restores it. The full-size main devices were kept, because their larger output charge holds a frozen stage more firmly. `ring_freeze` at ff_hot reads every stop the same 0.8 ns and 4.3 ns after it.

**Window opened 60 ps too long, then short pulses were lost.** In the first XOR-based front end the stop edge passed one more gate than the start edge. Forming the window at the final NAND and NOR drivers from a start step and a stop step balanced the two paths, and windows near 60 ps now pass.

**Start edge depended on which core fired first.** The internal nodes of the sign hold latch had the same names as the start gate's series nodes, which shorted the latch into the gate. The start edge was slowed and differed by 8 ps at ff_hot between the two orders. The nodes were renamed, and the two orders now agree within 0.2 ps (`ring_freeze`, ff_hot).

**Small gaps read as zero at ss_cold.** Gaps of 20, 70 and 120 ps all read phase 0 at ss_cold in a scratch run, because a short window is lost in the driver chain at that corner. The window now stays open for T0 after the second core edge, so even the shortest window is about four steps long (see the next entry).

**Zero offset centred by a replica start.** The first build lost part of every window, by about 1.2 steps at ss_cold, 0.4 step at tt and nothing at ff_hot, because the switch drivers' edges are slow against a stage and the switches have least overdrive at the slow corners. The window now closes a time T0 after the second core edge. The stop step releases a replica of ring stage 0, held after reset with its input already across, whose switches are driven by an eighth-scale copy of the ring's switch driver with an eighth of its wire, so it starts as late after its switches close as the ring does. Two ring-like stages with tap-buffer loads follow, and a centring load of 4.4/2.93 um gate on each side of the first one sets the fraction of a stage. The logic removes four whole phases (`ZeroPhases`) and reads what they take below zero as zero. T0 comes to 233 ps at ss_cold, 224 ps at ss_hot, 142 ps at tt, 93 ps at ff_cold and 95 ps at ff_hot, which is 4.5 steps at the slow corners and 4.0 at ff_hot (scratch runs on `gro_tdc`, gap 200 ps). `tdc_zero` gives a residual offset of -0.042 step at ss_cold and ss_cold_cap_bcs, +0.010 at ss_hot, +0.032 at tt, -0.022 at ff_cold and -0.068 at ff_hot, equal in both orders, so codes 0 and -1 are 0.97 to 1.07 steps wide (schematic).

**The replica alone left ss_cold a quarter step low.** With the closing devices of the first driver (15 um PMOS on `windowb`, 8 um NMOS on `window`), the first count transition lay 0.22 step lower at ss_cold than at tt (scratch bisection to 1.3 ps on `gro_tdc`). The closing edge slows the ring before the window is half closed, most where the switches have least overdrive, and the replica copies only the opening edge. Doubling the closing devices and widening the closing inverters by half brought the first transitions of ss_cold, ss_hot, tt and ff_hot within 0.11 step of each other. Tripling them overshot, leaving the slow corners 0.2 step above ff_hot.

**Window longer for near-equal core edges.** When the second core edge arrives while the start gate is still switching, the two parallel pull-downs of the start gate speed it up and the series stack of the stop gate slows down. In the first replica build the window was 232 ps at a gap of 0, 212 ps at 40 ps and 209 ps beyond 70 ps at ss_cold (scratch runs). This is not fixed. It stays inside the measured offset, because the first count transition lies near one step, where the extra width is about 0.06 step at ss_cold.

**`done` high from the start of every conversion.** The first gate of the new `done` delay had an internal node named `gnd`, which ngspice takes as ground, so the gate pulled its output low through one device and `done` was set before the ring ran (scratch run, ss_cold). The node was renamed.

**`done` 0.64 ns after the window closed.** The first `done` delay started from a NOR with series 1.2 um PMOS on `window` and ran through eight ring-like stages, and came 644 ps after the window closed at ss_cold. A core edge at 3.6 ns would then have raised `done` only 0.1 ns before the falling edge. A NAND on `windowb` and `close` with four stages now raises `done` 426 ps after the window closes at ss_cold, 428 ps at ss_hot, 272 ps at tt, 189 ps at ff_cold and 202 ps at ff_hot (scratch runs, gap 200 ps).

**Codes 0 and -1 in the ramp.** With T0 in place, the 128-conversion ramp at tt runs from code -27 to +26 (54 codes) and gives codes 0 and -1 three conversions each, against 2 to 3 (2.3 on average) for the other inner codes, where the first build gave them six. At ss_cold it runs from -22 to +21 (44 codes) and gives them four each, against 2 to 4 (3.0 on average). Neither ramp has a missing code or a backward step (`adc_ramp`, schematic, about 30 minutes each). A ramp step is a third of a code at ss_cold, so a single ramp resolves the widths of codes 0 and -1 only to about a third of a step, and `tdc_zero` gives the finer figure.

**Late core edges read as `over`.** With `done` raised only after the window has closed, `over_range` steps `vinp` from 0.35 V in 20 mV steps with `vinn` at 0.25 V. At ss_cold the codes run 11, 14 and 17, and from 0.41 V, where the core fires about 4.0 ns after the clock, every conversion is flagged with code 127. At ss_hot they run 11, 13 and 16 with the same limit, and at tt they run from 13 to 51 in steps of 2 to 5 codes, flagged from 0.59 V. No conversion is bad at any of the three corners (`over_range`, schematic). The run takes 7.5 minutes at tt and 6 at the slow corners.

**A stage caught mid-swing regenerates slowly at ss_hot.** The first `tdc_zero` run at ss_hot failed its own settled check. For a gap 0.3 ps past a count transition the last tap crossing came 547 ps after the window closed, and for 10 ps past it 275 ps (scratch runs). The bench now reads the taps 1.4 ns after the second edge and excuses runs within a quarter step of a transition from the check.

**Latency from a core edge to the window.** The start path takes about 190 ps at ff_hot and 400 ps at ss_cold. The stop path, T0 included, takes 287 ps at ff_hot and 633 ps at ss_cold, so a core edge at 3.6 ns freezes the ring by 4.23 ns at ss_cold, and `done` rises by 4.66 ns (scratch runs on `gro_tdc` with kit-buffered edges, gap 200 ps).

## VCDU pair

**Ramp current 34.6 uA instead of 41 uA, with 1.9 % droop at ss_cold.** The first 16/3 um mirror devices needed a 0.99 V source-gate voltage, which pushed the reference NMOS into triode. The mirror pair was widened, and is now 70/1.4 um (W/L 50), which stays saturated at ss and 1.08 V.

**Mirror device in triode.** With `vcasc` at 0.39 V the lower mirror device had 0.02 V across it. A longer, narrower `vcasc` diode (0.5/8 um) lowered the raised gate enough for both devices.

**Mirror ratio 30 % high.** A single 16.4 um reference against a 4 um input diode gave 55 uA where 41 uA was meant, from narrow-width effects. Every ratio in `vcdu_bias` is now built from equal 4 um fingers.

**Ramp node far above its parasitic budget.** The first ramp node carried about 100 fF of gate and junction capacitance besides the MIM, and G was 6.7 ps/mV at tt. The middle devices and the transmission gate were narrowed, and about 65 to 70 fF remains against the 30 fF budget. The ramp current was raised to about 55 uA a core to bring G back to 4.4 ps/mV at tt (`vcdu_gain`, tt). The parasitic part does not follow the MIM corner, so G moves from 3.83 ps/mV at ff_cold to 5.48 ps/mV at ss_hot. That is inside the 2.5 to 6 ps/mV row at every corner, but it misses the ±15 % stretch row at the fast corners.

**PMOS-dominant transmission gate does not fit at 1.08 V.** A PMOS-dominant gate acting as a cascode needs the source node at 0.56 V or more, which leaves too little for the Wilson source at ss, 0 C. The gate was made NMOS-dominant (NMOS 4 um, PMOS 1 um), the dummy path holds the source node near ground while the clock is low, and the source node follows the ramp. With a 2 um NMOS the current fell 2.7 % above 0.38 V at ss_cold, so 4 um was kept. The ramp current now moves 0.25 % from 0 to 0.40 V at ss_cold (`ramp_current`).

**Comparator at 0.83 ns, then 1.8 ns.** The input pair was first in strong inversion, and a cross-coupled latch on the diode loads then locked up. The amplifier now has a weak-inversion PMOS pair (20/0.3 um), a mirror load and a latch with a weak keeper that the pull-down overcomes as soon as the load node rises.

**Offset sigma near 10 mV.** Small loads (0.5 um²) gave about 10 mV over 10 samples. Long loads at W/L 0.5 starved the ramp-side input at the start of the ramp, so the latch fired early at tt and never fired at ss_cold for a 0.35 V input. The loads are now 4.5 um² at W/L 2 with a 6 um² input pair and longer mirrors, and the offset sigma is 4.63 mV over 40 samples at ss_cold (`vcdu_offset`).

**Per-device mismatch switched off to split the offset.** Setting `mm_ok=0` on one device changes the random draws of every other device, so an offset split made that way is not valid and was not used.

**Latest edge later than planned.** With the larger parasitics and the slower comparator, the latest core edge comes 3.43 ns after the clock at ss_cold and 3.49 ns at ss_hot (`vcdu_gain`, no mismatch), against a 3.1 ns block budget. All 40 mismatch samples still keep both edges inside the 5 ns clock-high phase at both slow corners (`vcdu_window`).

**Core outputs fall late at ss_cold.** After the falling clock edge the outputs fall about 1.8 ns later at ss_cold, once the reset has taken the ramp below the input. The TDC holds `done` and `sign` until `ring_rst`, and its window is gated by `clk_int`, so the late fall does no harm.

## Whole-circuit benches

**Ramp deck stopped at parse time.** A parameter named `last` in the ramp's PWL source was not accepted by ngspice ("unknown parameter (last)"). The ramp's end points are now `ramp_begin` and `ramp_end`.

**Whole-circuit runs slower than planned.** With a 20 ps maximum time step the 80 ns over-range run took 4.4 minutes at tt, and the 1310 ns ramp was heading for well over half an hour. The fixed maximum step was removed, so the step follows the truncation error and the sources' and logic's breakpoints. The ramp at tt then took 26.6 minutes on its own (102243 time points) and gave 54 codes with none missing, and the over-range run took 3.9 minutes. Most of the time goes into the running ring. In the whole sign-off run on 8 cores each corner's ramp took about 30 minutes.

**Codes 0 and -1 are wide.** At tt, codes 0 and -1 each cover 6 of the 128 ramp conversions, where the other codes cover 2 or 3 (`adc_ramp`, tt). The shortest windows are lost in the TDC front end, as the scratch runs at ss_cold showed for gaps up to 120 ps. This is not fixed yet. It costs linearity near zero and will show in the model's ENOB once the model takes the front end's behaviour from the ring runs.
