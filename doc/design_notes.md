# Design notes

Each entry is a failure met while the design was built, with its cause and the fix that went in. Figures name the bench and corner that gave them and come from the schematic unless stated.

## Conversion logic

**False unknowns in the logic testbench.** The bench reported 2581 failures on outputs that printed as known. Icarus 13 reports `$isunknown` of a concatenation of single-bit values as unknown. The outputs are now gathered on one wire vector before the check.

**Every flip-flop unknown at start.** The testbench set `rst_n` low in its declaration, which makes no edge, so `negedge rst_n` never fired. The bench now drives it low at time zero. Under d_cosim the shim moves inputs from x to 0, so the outputs are known from time zero there.

**A code of 5 read as `over` after a conversion with a silent core.** The behavioural ring in the bench took one more step after `ring_rst` rose, so the next conversion started away from the start pattern. The negative lap count was flagged as intended. The bench ring now steps only while `ring_rst` is low.

**A redundant flip-flop for the first whole conversion.** Forcing `valid` from the start flag went uncaught, because a second flag always equalled it at the rising edge. The second flag was removed.

**d_cosim adds 1 ns of delay by default.** The instance delay is separate from the bridges' delays and defaults to 1 ns. The model card sets `delay=10p`, and the smoke test checks that `ring_rst` follows the falling clock edge within 100 ps.

**ngspice hangs when the compiled logic is missing.** d_cosim lowercases its `sim_args` and does not expand `$ROOT` there, and ngspice never returns when the file cannot be opened. Every deck includes a model card from the build folder, so a missing build stops ngspice at parse time, and copies the compiled logic into its run folder before the transient.

**The bench around the model hung in its first group.** The bench waited for its input queue to empty with a `wait` inside an automatic task. Icarus 13 cannot wake such a wait on a queue (vvp prints `vvp_fun_anyedge_aa: recv_object(...) not implemented`), so the task never resumed. The bench now looks at the queue on each rising edge.

**An unknown output counted at the first reset.** The bench's monitor was armed by the falling edge of `rst_n`, and in that same time step it saw `ring_rst` already high while `code`, `over` and `valid` were still unknown. The monitor is now armed half a picosecond after the first reset, and every sample from then on counts.

**The bench around the model cannot see a missed lap.** A scratch copy of the logic without the check on a negative lap count still gave 0 failures in `logic_bench`, because the model never withholds a counter edge. Its runts only add one, on the counter at the wavefront, which the decoder does not read. The directed testbench in `make test` holds tap 4 high through a conversion and expects `over`, so the check is covered there.

**The stock flow's first floorplan was too small.** Global placement stopped at 217 % utilization in a 65 um square core. Synthesis gives 471 cells and 7618 um², 44 % of it in the 69 flip-flops, mostly the two 11-bit Johnson counters and their captures. The die is now 160 um square with a 125 um core, 55 % full after routing (`make flow`).

**Lap clock trees timed without their wires.** In the first routed design, read_spef found none of the nets of the two lap clock trees (`STA-1650 ... net clkbuf_0_tap\[0\]_regs not found`), so the counters were timed without those wires. CTS names its buffers and nets after the clock nets `tap[0]` and `tap[4]`, and the flow's SPEF does not match those bracketed names back to the design. `flow/post_cts.tcl` renames them as soon as the tree is built, and `flow/logic_flow.py` fails if any driver other than the unread taps and CTS's dummy loads lacks its wires.

**ring_rst late for a window at 0.9 ns.** With ring_rst required within 0.79 ns of its clock edge (0.9 ns, the earliest core edge in the architecture's conversion timing, less the kit buffer), the routed logic missed by 0.51 ns at the slow Liberty, where the clock tree alone takes 0.52 ns. The earliest core edges measured on the extracted pair are much later: 2.242 ns at ss_cold, 2.325 ns at ss_hot, 1.760 ns at ff_cold and 1.846 ns at ff_hot (`vcdu_gain`, no mismatch). The SDC now takes the earlier edge of the matching pair of transistor corners, less the kit buffer (0.107 ns at ss_cold, 0.053 ns at ff_hot, scratch deck of `gro_tdc`) and 0.3 ns for mismatch. This gives 1.835 ns at the slow Liberty and 1.407 ns at the fast one, and in the routed design ring_rst leaves the logic within 1.45 ns and 0.60 ns (`flow/sta.tcl`).

**Counters late at the capture at the slow Liberty.** Each counter must reach its capture flip-flop within 0.4 ns of the falling clock edge, counted from its own lap clock edge, and at the slow Liberty the flip-flop's clock-to-output (0.31 ns) and setup (0.21 ns) already take more. The capture clock's own delay through its tree is what makes up the difference.

| Clock tree | Lap clock at the counters | clk at the captures | Slack at the slow Liberty |
|---|---|---|---|
| stock, three buffers for the lap clocks, two for clk | 0.61 ns | 0.44 ns | -0.298 ns |
| `-no_insertion_delay`, two and two | 0.37 ns | 0.44 ns | -0.047 ns |
| and a buffer every 50 um, two and three | 0.39 ns | 0.52 ns | +0.017 ns |

The third buffer of the lap clocks was CTS's split between the counters and the capture flip-flop's data pin on the same net, which `-no_insertion_delay` leaves out. The shorter buffer distance gives the spread-out clk tree one level more than the compact lap clock trees. Clusters of 3 instead of 4 changed nothing. The figures come from `flow/sta.tcl` on each routed design, with the 5 % derate.

**done and sign missed hold at the slow Liberty.** Their first minimum input delay, 0.248 ns after the falling edge (a 0.1 ns bound on ring_rst and 0.148 ns from ring_rst to sign falling at ff_hot), missed hold by 0.08 ns at the slow Liberty, where the clock reaches their capture flip-flops 0.48 ns after the edge, and the flow's repair left it ("Unable to repair all hold checks within margin"). ring_rst is launched by the same edge through the same tree, so the bound now follows the Liberty corner, 0.8 ns at the slow one and 0.35 ns at the fast one, and a minimum output delay on ring_rst holds it (1.16 ns and 0.49 ns in the routed design). The analog delay is now the smaller of the fast pair, 0.142 ns at ff_cold.

**Reset timed through the clears.** With OpenSTA's preset and clear arcs on, to time the counters' clear by ring_rst against the capture, the timing also followed reset_n through the clears of the two toggle flip-flops to ring_rst, at -0.53 ns at the slow Liberty. reset_n only falls together with rst_n, asynchronously, so that path never occurs. The arcs stay off in `flow/sta.tcl`. In a scratch session with them on, the counters' clear reached the capture flip-flops 0.35 ns after their hold at the fast Liberty.

**Lap clock activity for the power estimate.** OpenSTA refuses `set_power_activity` on a clock port (STA-0310) and takes a clock's activity from its period. With `-activity`, it counts against the fastest clock whatever `-clock` names. `flow/power.tcl` therefore gives the lap clocks the mean period of a running ring over 4 ns of every 10 ns, and the data inputs densities per ns.

## Ring oscillator TDC

**Stage at 85 ps with output-side window switches.** The first ring put each main inverter's window switch in series between the transistor and the output, as wide as the main device, so that no node is shared between stages. The loaded stage came to 85.1 ps at ss_cold and 86.3 ps at ss_hot (`ring_stage`), against 58 ps. The same stage with the switches shorted was 41 ps. Wider or narrower switches, other P/N ratios and halved main devices were all slower, because a switch next to the output adds its drain to the output load. The switches were moved to the rail side, one private pair per inverter at twice the main width, so that their drains load only the private node and the device driven by the ring sits next to the output. The stage is now 51.0 ps at ss_cold, 50.6 ps at ss_hot, 32.6 ps at tt, 22.5 ps at ff_cold and 23.8 ps at ff_hot (`ring_stage`, schematic). Three times the main width gave 46.0 ps at ss_cold but left only 20.3 ps at ff_cold and upset the start-stop balance, so twice was kept.

**A frozen stage bumped by its private switch node.** With rail-side switches, a device that turns on while the window is closed shares the charge of its private node with its output. The bump is a fraction of the supply set by the two capacitances, and the cross-coupled keeper restores it. The full-size main devices were kept, because their larger output charge holds a frozen stage more firmly. `ring_freeze` at ff_hot reads every stop the same 0.5 ns and 4 ns after the window closes.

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

**`ring_freeze` read too early at the crossings.** At the crossing corners (`make crossings`) the bench first reported 18 bad reads at ff, 1.08 V, 100 C, and 2 at ss, 1.32 V, 0 C and at ff, 1.08 V, 0 C with the largest MIM. The bench read the taps a fixed 0.8 ns after the stop edge and checked the flags 1.5 ns after `ring_rst` rose, both set for ff_hot. At ff, 1.08 V every stop failed the flag check, because the replica and the `done` delay took about 1.5 ns to follow `ring_rst`, where the clock-low phase gives them 5 ns. The other bad reads came from a first read taken while a stage caught mid-swing was still settling, because the stop path with T0 takes longer there than at ff_hot. The bench now reads the taps 0.5 ns after the window closes, which is the settling time the conversion timing allows, and checks that the flags are clear just before the next start. All stops then read clean at both ff crossings and at ff_hot.

**A stage caught mid-swing at ss, 1.32 V, 0 C.** One of the 18 stops of `ring_freeze` at that crossing leaves a stage in mid-swing, whose tap crosses half the supply only 0.93 ns after the window closed (scratch run). A read 0.5 ns after the window closes then gives one phase less than the read 4 ns later. The logic takes its laps from the counter away from the wavefront, so such a read is off by one phase and never by a lap, as a stage caught mid-swing allows. It stands in `signoff/pending`.

**Why a stage caught mid-swing settles slowly at ss, 1.32 V, 0 C.** In a rerun of the failing stop of `ring_freeze` (scratch run, schematic), both outputs of stage 5 sit at 0.65 V 50 ps after the window closes. Tap 5 crosses half the supply 0.91 ns after the close with the bench's own time step and 0.73 ns with a 1 ps step limit, because so near the balance point the error of one time step is as large as the imbalance the stop left. Only the keeper pulls the two outputs apart, and their difference grows by a factor of e every 410 to 430 ps between 20 and 320 mV. At a gate drive of 0.65 V the minimum keeper devices give 41 uS (NMOS) and 19 uS (PMOS) at ss, 0 C, against an output loaded by the main drains, the next stage's gates and the private switch node behind the main device that is left on. At ff_hot a caught stage regenerates with a time constant of 190 to 215 ps (scratch run).

Single-conversion scratch decks with the bench's sources and drivers located every phase boundary of one lap to 0.02 ps of stop time, reading the taps 0.5 ns and 4 ns after the window closes. A stop that comes Δ after a boundary settles about 0.50 ns − 0.24 ns × ln(Δ / 1 ps) after the close (fit over 198 stops). The read at 0.5 ns therefore misses the stops that come within 0.59 to 1.37 ps after a boundary. That is 15.3 ps of a 505 ps lap, so 3.0 % of all stops read one phase low, and 0.54 of 18 evenly spread stops are expected to. Of the 18 stops of the bench only the failing one reads differently at 0.5 ns and at 4 ns, so a read at about 1 ns would pass them all. No read time passes every stop, because a stop on the balance point never settles. By the fit, a read 1.5 ns after the close would leave about 0.016 ps at each boundary, which makes a miss among 18 stops about a 1 % event. The `ring_freeze_reads` row at ff_hot rests on where its stops fall in the same way. A stop with a 240 ps gap at ff_hot reads phase 13 at 0.5 ns and 14 at 4 ns (scratch run).

Only the caught stage is undecided, so `tap[7:0]`, which the logic reads, gives phase k or k + 1. The invalid early reads of the bench come from a stage whose two taps, k and k + 8, read alike. The decoder takes the laps from the counter half a lap away from the wavefront, so both readings give adjacent counts. An early read therefore moves that code transition by the missed window, at most 1.4 ps or 0.04 step at this corner, and never costs a lap. Whether the capture flip-flops of the logic resolve a tap that sits near half the supply at the falling edge was not simulated.

**Stronger keepers tried, none kept.** Three keeper changes were simulated in scratch copies of the tree in which only `circuit/gro_stage.spice` differed, and none of them went into the design. In each the reset device and its dummy were scaled with the keeper PMOS, so that reset still overpowers it. The bench figures come from `signoff sim` of one bench at one corner, with the schematic TDC and, where a bench uses it, the drawn pair. The time constant is the growth rate of the caught stage's difference at ss, 1.32 V, 0 C, and the missed windows are summed over the 16 boundaries of a lap as above (scratch runs).

| Run | Keeper devices | Reset and dummy | `ring_freeze` bad reads at ss_1v32_cold and ff_hot | `ring_stage` at ss_cold, ss_hot, ff_cold and ff_hot, ps | `tdc_zero` rho_worst at ss_cold, ss_hot, tt, ff_cold, ff_hot and ss_cold_cap_bcs, steps | `adc_ramp` codes at ss_cold_cap_bcs | Time constant, ps | Missed windows per lap, ps |
|---|---|---|---|---|---|---|---|---|
| Design as built | 0.15 um | 0.3 um | 1, 0 | 50.97, 50.62, 22.45, 23.76 | -0.042, +0.012, +0.034, -0.022, -0.066, -0.042 | 36 | 410 to 430 | 15.3 |
| Scratch 1, not kept | 0.3 um | 0.6 um | 0, 0 | 54.12, 53.75, 23.82, 25.22 | -0.091, -0.073, -0.035, -0.096, -0.121, -0.091 | 34 | 360 to 390 | 14.4 |
| Scratch 2, not kept | 0.45 um | 0.9 um | 0, 1 | 57.12, 56.84, 25.20, 26.71 | -0.166, -0.135, -0.080, -0.155, -0.176, -0.166 | 32 | 225 to 245 | not scanned |
| Scratch 3, not kept | two 0.15 um fingers | two 0.3 um fingers | 1, 0 | 52.43, 52.29, 23.35, 24.76 | -0.070, -0.042, -0.054, -0.126, -0.111, -0.070 | 34 | 200 to 215 | 6.9 |

Scratch 1 meets every `ring_freeze`, `ring_stage` and `tdc_zero` row but gives 34 codes, one below `ramp_codes_margin`. A single 0.3 um device carries little more than a 0.15 um one at this bias (9 % more transconductance for the NMOS and 31 % for the PMOS in scratch DC runs at ss, 0 C), so the time constant falls by only a tenth. Its missed windows still sum to 14.4 ps of a 537 ps lap, so 0.48 of 18 evenly spread stops are expected to read low, against 0.54 for the design. Its clean crossing comes from where its slower stage puts the 18 stops. Scratch 2 also reads clean at the crossing, but at ff_hot one stop leaves a stage mid-swing at 0.5 ns, where it reads an invalid pattern and later phase 13, although the time constant there falls to 115 to 125 ps (scratch run). Its 57.1 ps stage at ss_cold leaves 32 codes, and its residual of -0.166 step at ss_cold misses the ±0.15 step row. Scratch 3 doubles the keeper's transconductance with two minimum-width fingers, which halves both the time constant and the missed windows at a cost of 1.5 ps of stage at ss_cold. About 0.24 of 18 evenly spread stops are then expected to read low, and one of the bench's 18 does, at the boundary between phases 12 and 13. Its slower stage also leaves 34 codes.

The design keeps its minimum keeper, and the early read stays in `signoff/pending`. The ramp at ss_cold_cap_bcs gives 36 codes with the 51.7 ps step of the design and 34 with the 53.0 ps step of scratch 3, so less than 1.3 ps of stage is left there to spend on the keeper. Scratch 3 spends that much to halve the missed windows, while a miss among 18 stops becomes rare only when they are about 60 times narrower.

**`tdc_zero` missed its far transition at ff, 1.08 V, 0 C.** The search bracketed the transition above the far gap by one step guess, 32.3 ps from the coarse counts, where the true step there is 33.2 ps, and the bracket held no transition. The bracket is now one and a half step guesses wide.

**Latency from a core edge to the window.** The start path takes about 190 ps at ff_hot and 400 ps at ss_cold. The stop path, T0 included, takes 287 ps at ff_hot and 633 ps at ss_cold, so a core edge at 3.6 ns freezes the ring by 4.23 ns at ss_cold, and `done` rises by 4.66 ns (scratch runs on `gro_tdc` with kit-buffered edges, gap 200 ps).

**Wire on the ring's nodes slowed the stage toward 60 ps.** A floorplan of the ring as it will be drawn folds it into two rows (stages 0 to 3 above, 7 to 4 below), so every hop, the wrap-around included, spans one cell pitch of about 12.5 um, and puts 21 um of Metal2 on each ring node, 3.6 fF at the kit's 0.169 fF/um. The stage of the first build gains about 2.5 ps for every femtofarad on its nodes (51.0, 56.0 and 61.1 ps at 0, 2 and 4 fF at `ss_cold_cap_bcs`, scratch runs of `ring_stage`), which would have left about 32 codes there. Wider main devices made it slower. The window switches went from twice to four times the main width, and the reset device and its dummy from 0.3 to 0.15 um, which gives 50.88 ps at ss_cold and `ss_cold_cap_bcs` with the wire, and 36 codes in the ramp at `ss_cold_cap_bcs`. Switches at three times the main width gave 52.85 ps with 3 fF, the PMOS switch alone at four times 54.5 ps, and the NMOS switch alone at four times 56.63 ps with the 3.6 fF of the floorplan (scratch runs of `ring_stage` at `ss_cold_cap_bcs`). The wider switches cost power: the analog part draws 0.871 mW with a full-scale sine at tt against 0.778 mW before (`power`), most of it in the switch drivers, so the whole IP comes to 1.221 mW with the logic and the power row stays open. The replica and the delay stages of `tdc_front` carry the same wire, and a smaller centring load (2.4/1.6 um) keeps the residual zero within +0.083 step (tt) to -0.098 step (ff_hot).

**`done` 562 ps after the close at ss_cold.** The wider switches load `windowb` twice as much, so it rises later and the four-stage `done` delay started later. One full-size stage with a 2.5/1.67 um gate load on each side now follows the NAND, and `done` rises 425, 430, 189, 202 and 273 ps after the close at ss_cold, ss_hot, ff_cold, ff_hot and tt (`ring_freeze`).

**Stronger switch drivers moved the zero.** Doubling the switch drivers, or only their closing devices, shifted the residual zero by 0.5 to more than 1 step at ss_cold, beyond what the centring load can take back, and did not settle caught stages faster. They were left as they were.

**Both taps of a caught stage alike.** With the wider switches, a stage caught mid-swing shares its charge with the wide floating switch node behind the main device that is on, and both of its outputs can sit near half the supply for more than half a nanosecond. `ring_freeze` read 4 to 8 of its 20 stops with the two taps of that stage alike at a capture time after `done`, at every corner, against none of 20 at tt before the change. Taps 0 to 7, which the logic reads, gave phase k or k+1 in every case, so the bench counts such reads apart as undecided and counts as bad only a read that the logic would decode wrongly. Two minimum keeper fingers in place of one halved the undecided reads at a cost of 1.1 ps of stage (51.99 ps at `ss_cold_cap_bcs`) and were not kept.

**Bench counted a correct read as bad.** The stop count from the summed steps was not a whole number, so a correct phase k+1 was taken as a lap error. The count is rounded.

**Residual zero set on a first conversion only.** `tdc_zero` converts once from the operating point, and the centring load was set there. The private window switch nodes of each ring stage and of the replica float while the window is closed and keep what the previous conversion left, beyond the rails, so in continuous conversion the first stages after the window opens start differently and the zero moves negative. Not fixed: the circuit is unchanged, and the datasheet and README claim the residual zero for a single conversion only.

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

**The first conversions of the gain bench ran late.** With one settling conversion, the first measured conversion of the first build came 34 ps late at ss_cold and the next ones 20, 11 and 7 ps late, because `vtail` and `vcasc` settle from their operating point over several conversions. Each core's first point sits at one end of its own sweep, so core p's slope read 3.9 ps/mV at 0.16 V and the other core's read high at 0.35 V, while the differential delay hid both. `vcdu_gain` now runs four settling conversions before the 21 measured ones. In the first build the ends then read 5.1 and 5.4 ps/mV at 0.16 V and the linearity 1.04 % instead of 1.11 % (`vcdu_gain`, ss_cold).

**Each core's slope rose by a third toward 0.35 V.** Measured with `core_slope_spread_pct` (each core's slope over 20 mV against its mean over 0.15 to 0.35 V), the first build spread by 22.8 % at ss_cold, 10.5 % at ss_hot and 25.5 % at ss_cold_cap_bcs, the slope rising from 5.1 to 6.8 ps/mV at ss_cold (`vcdu_gain`). The amplifier resolves 1.3 to 1.6 ns after the crossing, so its delay, not the ramp, carried the bend. Three causes were found by scratch runs at ss_cold. The 24/1 um tail, at 28 uA in a W/L of 24, carried 7 to 12 % less current with its drain at 0.90 to 0.95 V than at 0.5 V. The NMOS-dominant transmission gate lost drive with the ramp above 0.4 V, where the amplifier is still resolving, and the ramp current fell 15 % by 0.6 V. Both tails kick the shared `vtail` by about 10 mV through their gate-drain capacitance as they follow the ramp, and the 2 uA diode restored it over several conversions. A scratch run with an ideal 28 uA tail in place of the device still spread by about 13 %, so the tail alone was not enough. The tail is now 88/1 um in eleven 8 um fingers, in moderate inversion, against a four-finger diode at 10 uA, the loads are 4/1 um, and the gate's PMOS is 3 um, which holds the ramp current within 3 % up to 0.6 V. The spread is now 5.2 % at ss_cold, 4.5 % at ss_hot and 4.5 % at ss_cold_cap_bcs, and at most 8.1 % at the other corners (`vcdu_gain`).

**Bodies tied to the tail bent the slope at ss_hot.** With the pair's bodies on the tail node, the tail sat only 0.12 V above the load node at a 0.15 V crossing at ss_hot, less than the 0.13 V (four thermal voltages) that keeps the ramp-side device saturated in weak inversion at 100 C. The slope then rose toward the low end, and the spread was 11.0 % at ss_hot with 4/1 um loads and 14.7 % with a 40/0.3 um pair and 6/1 um loads. With the bodies on `vdd` the body effect lifts the tail more at a low input than at a high one, which gives the ramp-side device 0.19 V at that crossing while the tail keeps its headroom at 0.35 V at ss_cold. The pair therefore needs no well of its own.

**A wide tail on the 2 uA diode drifted.** A 96/1 um tail biased from a diode at the first 2 uA loaded `vtail` with about 1.5 pF. The node then took more than 20 conversions to settle after each kick, and core p and core n read 5.3 % and 10.9 % over the same run because one sweeps up and the other down in time (scratch run, ss_cold). A 2 um long tail drifted even with a 10 uA diode. The diode now carries 10 uA in four fingers. After a full-scale conversion, a conversion at zero input moves each core's delay by less than 0.2 ps and their difference by 0.01 ps (scratch run, ss_cold).

**Offset sigma over 6 mV with 8/1 um loads.** Loads of 8/1 um, which put the load node lowest, gave 6.18 mV over 40 samples at ss_cold (`vcdu_offset`). Gate-voltage sensitivities, taken with a 2 mV source in series with each gate of one core (scratch runs, ss_cold), show that the load mirror dominates the offset for every load tried. Each load device gives 11 to 12 ps of delay per sigma of its threshold mismatch, from 4 to 8 um² and W/L 2 to 8, because a larger load slows the load node about as much as it improves the match. The pair, the tail and the latch pull-down give 3 to 5 ps each. With about 4 ps a core assumed for the ramp current, the sensitivities predict 5.2 mV for the 8/1 um loads, 5.0 mV for the 4/1 um loads and 4.9 mV for the first build, so most of the step to 6.18 mV is the scatter of a 40-sample sigma (about 11 %). The 4/1 um loads were kept, and `vcdu_offset` gives 5.29 mV against 4.63 mV for the first build.

**Results of the resized amplifier.** The MIM is 11.2 um square, which keeps G between the corners as shown below (`vcdu_gain`, schematic). G at ss_hot leaves 0.45 ps/mV, about 20 fF of ramp wire, below 5.7 ps/mV on the extracted netlist, and G at ss_cold_cap_bcs gives 38 codes with the 51 ps stage. At ss_cold and ss_hot all 40 mismatch samples keep both edges inside the clock-high phase, with the latest edge at 3.33 and 3.37 ns, against 3.49 and 3.54 ns for the first build (`vcdu_window`). The Wilson loop keeps at least 77.7 degrees of phase margin (`wilson_loop`), the ramp current moves 0.22 % from 0 to 0.40 V at ss_cold (`ramp_current`), and the power at tt is 0.673 mW (`power`).

| Corner | G, ps/mV | Linearity, % of span | Core slope spread, % (before) |
|---|---|---|---|
| tt | 4.58 | 0.12 | 5.7 |
| ss_cold | 5.38 | 0.36 | 5.2 (22.8) |
| ss_hot | 5.26 | 0.33 | 4.5 (10.5) |
| ff_cold | 4.05 | 0.09 | 6.1 |
| ff_hot | 4.06 | 0.21 | 8.1 |
| ss_cold_cap_bcs | 4.65 | 0.36 | 4.5 (25.5) |

**Capture moved to `done`.** The routed logic sampled `done` about 0.54 ns into its clock tree at the slow Liberty, while the constraints measured the freeze lead from the ideal edge at the port, so a late `done` could still be captured high with a lap counter not yet settled. The taps and lap counters are now captured on the rising edge of `done`, which rises only after the ring has frozen, and `done` and `sign` are still sampled on the falling clock edge. The lap counters went from 11 to 6 bits, Johnson counters still, because a five-bit binary counter's carry misses setup at the ring's lap period (design review, case 30).

**Capture setup missed at the slow Liberty with lap clock trees.** With `done` as the capture clock, CTS gave the lap clocks a two-level tree of 0.35 ns, about as slow as the `done` tree (0.39 ns), and the counters missed the capture by 0.028 ns. The lap clocks now get no tree (`-clk_nets {clk done}`), so each tap driver reaches its six counters and its capture flip-flop directly, and no buffer toggles at the lap rate.

**No timed path from the tap ports.** The tap ports had only a minimum input delay, so the maximum delay from them to the `done` clock found no path. `tap[7:1]` now have a maximum input delay of zero against tap0. `tap[0]` is left out, because OpenSTA refuses an input delay relative to a clock on the same port (STA-0441).

**OpenROAD stopped with signal 11 in the flow's reports.** Timing-path objects were used after another `find_timing_paths` or `report_checks` had freed them. The script copies names and figures out of each path at once.

**The testbench captured the old count.** In the zero-delay testbench `done` rose in the same time step as the last counter edge. The testbench now raises `done` 189 ps (fast ring) or 426 ps (slow ring) after the freeze, as the TDC does.

**Checks against an empty queue at switch-on.** The testbench's check of an empty expectation queue fired in the same time step that checking was switched on. Checking now starts 100 ps later (50 ps after the mid-run reset).

**Lap clock power taken from the constraints.** With the routed netlist's activity read from a VCD, OpenSTA still took the lap clocks' activity from their 0.81 ns period (warning STA-1452) and gave 1.13 mW of sequential power. `flow/power.tcl` now defines every clock at its mean rate in the simulation and drops a clock that never rose.

**Flip-flop clock power counted twice.** OpenSTA adds the kit Liberty's unconditional input-pin power group to the conditional ones. An idle flip-flop (`started`, D and Q high, 100 MHz) reads 6.36 uW with the kit's Liberty, 3.20 uW with a copy without the unconditional groups, and 3.17 to 3.18 uW worked by hand from the tables. `flow/liberty_power.py` writes that copy (57 groups removed), and with the full-scale sine the kit's Liberty would have read 0.579 mW, 0.202 mW of it counted twice.

## Whole-circuit benches

**Ramp deck stopped at parse time.** A parameter named `last` in the ramp's PWL source was not accepted by ngspice ("unknown parameter (last)"). The ramp's end points are now `ramp_begin` and `ramp_end`.

**Whole-circuit runs slower than planned.** With a 20 ps maximum time step the 80 ns over-range run took 4.4 minutes at tt, and the 1310 ns ramp was heading for well over half an hour. The fixed maximum step was removed, so the step follows the truncation error and the sources' and logic's breakpoints. The ramp at tt then took 26.6 minutes on its own (102243 time points) and gave 54 codes with none missing, and the over-range run took 3.9 minutes. Most of the time goes into the running ring. In the whole sign-off run on 8 cores each corner's ramp took about 30 minutes.

**Ramp time points doubled by the logic hookup.** ngspice lowers its truncation tolerance `trtol` from 7 to 1 for the whole circuit as soon as an XSPICE device is present ("Reducing trtol to 1 for xspice 'A' devices" in the log), so the ramp took about twice the time points that the transistors alone need. Dropping the bridges of taps 8 to 15, raising `itl4` to 30 or 100 and `trtol` itself changed nothing in a 30-conversion cut of the ramp at ss_cold, while `reltol=1e-3` cut the time points by half but loosens every Newton step. The whole-circuit decks now set `xtrtol=7` before the transient, which restores the default tolerance for the analog part and keeps `reltol=1e-4`. The bridges and the logic are digital and carry no charge of their own, so they do not need the tighter tolerance. Both runs are `signoff sim signoff/ramtick.toml adc_ramp --samples 0` on the schematic, with `rusage all` at the end of the deck.

| Corner | Setting | Accepted time points | Rejected time points | Iterations | Codes | Conversions one code away |
|---|---|---|---|---|---|---|
| tt | `trtol` 1, as before | 102243 | 42577 | 464180 | 54 | |
| tt | `xtrtol=7` | 52587 (-48.6 %) | 23577 | 275628 (-40.6 %) | 54 | 21 of 128 (12 up, 9 down), none further |
| ss_cold | `trtol` 1, as before | 98331 | 40764 | 444769 | 42 | |
| ss_cold | `xtrtol=7` | 51753 (-47.4 %) | 24640 | 277414 (-37.6 %) | 42 | 12 of 128 (6 up, 6 down), none further |

The wall time of the ramp fell from 886 to 553 s at tt and from 862 to 555 s at ss_cold on this machine, with other runs beside it.

**Ramp cost back up with the drawn pair and the TDC repairs.** The runs above were made on the schematic before the replica start, the `done` delay and the drawn pair came in. In the first CI run with all three (`.ci/run` on a clean clone of commit 7eb05fe), the ramp at tt took 64378 accepted time points, 28446 rejected and 341711 iterations, and at ss_cold 67455, 32158 and 368723, which is only 26 % fewer iterations than the first build at tt. The extracted pair has one device for each drawn finger and 258 wire capacitors, and the TDC gained eleven switching stages. In a 29-conversion cut of the ramp at tt (scratch runs), `vntol=1e-5` and `abstol=1e-10` changed the iterations by less than 2 %, `reltol=2e-4` cut them by 19 %, and the trapezoidal rule by 26 %. Against a run at `reltol=1e-5`, Gear at `reltol=1e-4` put 4 of 29 conversions one code off and the trapezoidal rule 1, because Gear's damping delays the ring's edges. The ramp deck now integrates with the trapezoidal rule at `reltol=1e-4`; the other benches keep Gear.

| Corner | Setting (extracted pair) | Accepted time points | Rejected time points | Iterations | Codes | Conversions one code away from Gear |
|---|---|---|---|---|---|---|
| tt | Gear, `xtrtol=7` (CI run of 7eb05fe) | 64378 | 28446 | 341711 | 54 | |
| tt | trapezoidal, `xtrtol=7` | 47205 (-53.8 % against the first build) | 19009 | 257399 (-44.5 %) | 54 | 6 of 128 (2 up, 4 down), none further |
| ss_cold | Gear, `xtrtol=7` (CI run of 7eb05fe) | 67455 | 32158 | 368723 | 40 | |
| ss_cold | trapezoidal, `xtrtol=7` | 48415 (-50.8 %) | 20534 | 269830 (-39.3 %) | 40 | 6 of 128 (3 up, 3 down), none further |

The trapezoidal runs are `signoff sim` of `adc_ramp` at one corner each, with `rusage all`; their ramps took 581 s at tt and 628 s at ss_cold of ngspice's analysis time, against 1051 s and 1149 s in the CI run with eight runs beside them.

**Codes 0 and -1 are wide.** At tt, codes 0 and -1 each cover 6 of the 128 ramp conversions, where the other codes cover 2 or 3 (`adc_ramp`, tt). The shortest windows are lost in the TDC front end, as the scratch runs at ss_cold showed for gaps up to 120 ps. The window now closes a replica start-up after the second core edge, and codes 0 and -1 take three conversions each at tt (see "Zero offset centred by a replica start" and "Codes 0 and -1 in the ramp" under the ring oscillator TDC).

**CI run time past its budget.** The CI run of commit 6f3e095 took 74 minutes 56 seconds and 512 core-minutes on 8 cores, against 20 minutes and 136 core-minutes for the release before it. The new benches add about 80 core-minutes (`ring_freeze` at every corner, `beyond_range`, the longer `power` run, the flow and the gate-level runs in `make test`), and with eight ngspice runs at once each run went about three and a half times slower than alone, so the ramp took 2077 s of analysis time at tt against 581 s alone, with nearly the same 49821 accepted time points. The budget stays open in `signoff/pending`.

**Icarus left the routed netlist at zero delay.** Its SDF reader stops at the first condition that it cannot parse (the kit's `A1 == 1'b0 & A2 == 1'b0`) and then runs every cell at zero delay, with no error. `flow/write_sdf.tcl` drops the conditional groups, which every arc also has as an unconditional IOPATH, and the timing check groups, which Icarus does not run. The clear and preset arcs came out at zero delay until OpenSTA was told to time them (`sta_preset_clear_arcs_enabled`).

**Delays rounded, shrunk or empty.** The kit's cell models use a 10 ps precision, which rounded every annotated delay, so the build copies them at 1 ps. Icarus takes interconnect delays in the time unit of the root module, so a wrapper at 1 ps shrank every wire a thousandfold, and the wrapper now uses 1 ns. Icarus annotates the typical value, which `write_sdf` leaves empty unless `-include_typ` is given.

**Only the last load of a tap got its wire delay.** With the lap clocks driven straight from `tap[0]` and `tap[4]`, Icarus rejected six of the seven interconnect delays from each ("Could not find intermodpath") and applied only the last. A small test showed the same for any bit of a vector port with more than one load, while a scalar port worked. The loads of one tap lie within 1.2 ps of each other, so `flow/write_sdf.tcl` moves each such tap's largest wire delay to an assignment on its input in the wrapper, and `make gate-logic` fails on any SDF message from Icarus.

**Time reversal in the Icarus shim.** The routed result bits change a few picoseconds apart, and d_cosim passes one output time per analog step. A burst made it cut a step that it had already accepted, and an output posted in a step that ngspice then rejected was lost (code bit 3 stayed unknown from 1 ns to 31 ns). The deck holds its step to the card's 20 ps delay, and the wrapper takes code, `over` and `valid` through a flip-flop on the rising edge, standing in for the user's, while `ring_rst` keeps its routed timing.

**A comparison in the control block wrote a file.** `let x = a > 0` in an ngspice control block redirects the output to a file named `0`. The decks use `gt`, `lt` and `and`.

## Layout

`vcdu_pair` is drawn by `layout/vcdu_pair.py` (`make layout`), which places the kit's PCells one at a time and draws every wire, via and label from written coordinates. `make layout-plot` redraws `doc/vcdu_pair_layout.png` from the GDS. The size table `SIZES` at the top of the script must follow `circuit/` finger by finger, because LVS compares every device with the schematic and the extracted netlist is what the benches simulate. The block is 133.3 um by 35.7 um, 4759 um² by the sign-off's LVS figure, against about 4000 um² in the budget. The bias row of 28 rotated 4/8 um fingers spans the whole width at the bottom, with the two MIM capacitors above it and the raised-gate sink beyond its right end. Core p and core n are one cell placed twice, core p as a mirror image, and the clock buffer sits between them on the axis.

| Structure | Arrangement |
|---|---|
| References, input diode and tail sink | one row `DTPNNPNPNPPNPIINPNNPNPNPPNTD` (P, N the references, I the input diode, T the tail sink, D dummies on vss); the references' centroids lie within 0.05 of a finger pitch of the diode's, and the tail sink's on it |
| Wilson mirror pair | one PCell of 18 fingers of 8.75 um, `DAABBBBAAAABBBBAAD` with dummies on vdd |
| Input pair | 8 fingers of 5 um in `ABBAABBA`, dummies on vdd at both ends, its ramp gate bar level with the ramp track |
| Amplifier tail | 11 fingers of 8/1 um above the input pair in the same n-well on vdd, gated from above, sources taken down to the well tap between the two |
| Amplifier | substrate-tie guard ring round the loads and the shared well |
| Bias diodes | the tail diode's four 8/1 um fingers lie on their side in core p's well island under the Wilson row, the raised-gate diode in core n's |
| Ramp capacitor | 11.2 um square, bottom plate on vss over the bias row, top plate reached through a TopVia1 stack next to the switches |
| Clocks | `clk_int` and `clkb_int` leave the buffer on the axis and run on metal3 to each core, so both branches are mirror images |

**PCells placed at the origin and mirrored.** The first script placed each PCell with `pya.DTrans(x, y)`. With two numbers that constructor reads a rotation code and a mirror flag, so every device landed at the origin, mirrored, and the extracted inverter had its rails shorted. Each instance is now placed with `pya.DTrans(pya.DVector(x, y))`.

**Via pads against 0.13 um gates (M1.b, M2.b).** 0.4 um via pads on the gate bars came within 0.13 um of the source and drain strips of minimum-length devices. Pads on gate bars are now 0.29 by 0.21 um in metal1 and 0.5 by 0.3 um in metal2, laid along the bar, and the strips' own vias use 0.21 um wide metal1.

**Lone metal pads below the minimum area (M1.d).** A poly contact pad and a via landing placed beside its bar instead of on it were below 0.09 um². Every landing is now on its bar, and stack pads are sized for the minimum area of their level.

**Implant gaps between separate PMOS (pSD.b).** The input pair and its dummies, and the Wilson row's three PCells, left pSD gaps of 0.18 to 0.28 um, against 0.31 um. One pSD rectangle now covers each group.

**Well tie beside a long gate bar (M1.e).** In the first layout the input pair well's tie was 0.2 um from the 4 um gate bar of the ramp-side fingers, against 0.22 um for a parallel run over 1 um. The tie was moved 0.1 um down.

**Clock stages shorted on the axis (LVS).** The links between the clock inverters all ran on the axis, and a metal3 via pad of the `clkb_int` link touched the metal3 link of the second stage, which joined `n1`, `n2` and `clkb_int` into one net. The clock input landed on the first link's pad the same way. The second link now runs 0.7 um off the axis and the clock input beside it.

**Tail and raised-gate tracks missing (LVS).** The first layout drew the vertical links from the cores down to the `vtail` and `vcasc` tracks but not the tracks, and LVS reported the tail sources' gates as floating. The two metal3 tracks now run under both cores.

**Layout behind the resized amplifier (LVS).** Once the amplifier was resized in the schematic, LVS reported six devices at their old sizes: the tail (24 against 88 um), its diode (2 against 32 um) and sink (2 against 8 um), the loads (3/1.5 against 4/1 um), the transmission gate's PMOS (1 against 3 um) and the MIM (119.9 against 125.44 um²). Eleven 8 um tail fingers are 15.5 um wide and 8 um tall and did not fit above the input pair of the first floorplan. The pair now sits low with its ramp bar on the ramp track, and the tail lies above it in the same well, which the pair's bodies on `vdd` allow. Four 8 um diode fingers would reach into the Wilson row, so they lie on their side in core p's island. The tail sink takes two fingers of the input diode's own size at the ends of the bias row, which pushed the raised-gate sink 3.1 um beyond the first block's edge.

**Metal3 notch on the tail track (M3.b).** The tail diode's metal4 landing was first placed 0.03 um from the tail sink's via on the `vtail` track, and the two 0.4 um pads left a notch in the 0.3 um track. The diode was moved 0.3 um outward in the island.

**Circuit faults no longer reached a simulation.** Every bench of `signoff/ramtick.toml` simulates the extracted pair, so the two circuit faults, which patched only the schematic, were not caught. Under them `time_gain` stayed at 3.82 to 5.14 ps/mV and `core_slope_flat` at 4.49 to 6.13 %, the clean figures (`signoff run signoff/ramtick.toml --only faults`). Each fault now makes its slip in `layout/vcdu_pair.py` and in the schematic, so that the extraction still matches, and is built with `make layout`. `wilson_gate_to_drain` cuts the Wilson output device's gate bar off `vcasc` and ties it to its drain, and `time_gain` then reads 7.67 ps/mV at ss_cold, with three corners above 6 ps/mV.

**A long tail does not fit the amplifier.** The tail fault first made the tail and its diode 4 um long. At a 4.38 um finger pitch the eleven tail fingers are 48.5 um wide against the 21 um amplifier, and the overlapping drawing cannot be extracted. The fault therefore narrows the fingers instead. With 2 um fingers, which give the W/L of the 4 um long tail, the extracted pair spread by 13.6 % at ss_cold, 8.0 % at ss_hot and 14.4 % at ss_cold_cap_bcs (scratch `vcdu_gain` runs), inside the 15 % row, while the 4 um long tail spread by 19.2 % at ss_cold and 23.7 % at ss_cold_cap_bcs on the schematic (scratch runs). `amplifier_tail_narrow` draws 1 um fingers, and `core_slope_flat` then reads 20.3 % at ss_cold_cap_bcs, with two of its three corners above 15 % (`signoff run signoff/ramtick.toml --only faults`).

**Two drawings at once fail in the kit's PCell library.** The first CI run on a fresh machine failed its faults check: `wilson_gate_to_drain` could not be built, because klayout stopped with `FileNotFoundError` on `/tmp/via_stack_code_pre.py`. The kit's PCell library writes each preprocessed PCell module to the temporary folder under a fixed name, loads it and deletes it, and the two circuit faults are drawn in parallel, so one drawing deleted the other's file. Six drawings started together failed 2 times in 18 (three rounds here) with the shared folder, and 0 times in 30 (five rounds) with a folder of their own. `make layout` and `make layout-plot` now set `TMPDIR` to `build/layout/tmp` of their own tree.

**Ramp node wire.** The extracted ramp node carries 8.5 fF of wire capacitance in each core (`signoff extract`, capacitance only), against 9.0 fF in the first layout, and the two cores' ramp nodes agree within 0.01 fF. The ramp now runs straight along its metal2 track from the switches to the input pair's ramp bar. Of the 8.5 fF, 4.1 fF is to `vss`, 1.2 fF to `vdd` and 1.1 fF to the Wilson output, whose track runs beside the ramp's in row A. The time gain budget allows 10 fF.

Every estimated wire load inside the block came out of the schematic (`Cclk_wire`, `Cclkb_wire`, `Cramp_wire`, `Cout_wire`). The wires from the pair to the TDC stay as estimates of 10 fF each on `outp`, `outn` and `clk_int` in `circuit/ramtick.spice`, and the benches that load the pair alone with its next stage (`vcdu_gain`, `vcdu_offset`, `vcdu_window`, `ramp_current`) carry the same three capacitors.

**Figures on the extracted pair.** These come from `signoff sim signoff/ramtick.toml BENCH --corner CORNER --samples 0`, which simulates the netlist extracted from `build/layout/vcdu_pair.gds`, with the wire estimates to the TDC in the bench. The last column is the schematic's time gain from the section above.

| Corner | G, ps/mV | Linearity, % of span | Core slope spread, % | G on the schematic, ps/mV |
|---|---|---|---|---|
| tt | 4.348 | 0.163 | 6.2 | 4.58 |
| ss_cold | 5.141 | 0.422 | 6.1 | 5.38 |
| ss_hot | 5.027 | 0.379 | 4.5 | 5.26 |
| ff_cold | 3.819 | 0.138 | 6.8 | 4.05 |
| ff_hot | 3.851 | 0.257 | 8.8 | 4.06 |
| ss_cold_cap_bcs | 4.436 | 0.445 | 5.7 | 4.65 |

G on the extracted pair is 4 to 6 % below the schematic's at every corner, although the ramp node gained 8.5 fF of wire. The extracted devices carry `pre_layout=0`, which takes the model's own allowance for layout parasitics out of the gate overlap and charge lengths. With `pre_layout=1` set on every device of the same extracted netlist, G was 5.46 ps/mV at ss_cold and 4.64 ps/mV at tt (scratch runs), 1.5 % and 1.2 % above the schematic. The time gain at ss_hot is 5.03 ps/mV against the project's 5.7 ps/mV row, so no ramp current trim is needed. `ramp_current` at ss_cold gives 55.56 uA with a 0.27 % change from 0 to 0.40 V, and `signoff run signoff/vcdu_pair.toml` gives 0.05 to 0.27 % over its three corners and ends in `SIGNOFF PASS`, with its planted layout fault caught by LVS.

With mismatch, on the extracted pair (`--samples 40 -j 2`), `vcdu_offset` at ss_cold gives an offset sigma of 5.79 mV (samples from -9.5 to +16.5 mV), against 5.29 mV on the schematic, and 0.21 mV inside the 6 mV limit. The extracted netlist has one instance for each drawn finger, so its samples are other draws than the schematic's. Two samples, at 14.6 and 16.5 mV, carry much of the sigma, and the other 38 give 4.60 mV. G at ss_cold is also 4.5 % lower than on the schematic, which raises the input-referred share of every delay mismatch by about as much. `vcdu_window` keeps both edges inside the clock-high phase in all 40 samples at ss_cold (latest edge 3.27 to 3.37 ns after the clock) and at ss_hot (3.33 to 3.42 ns).

## Block runs for the model

`benches/model/block_runs.py` runs the transistor benches whose figures set the real-number model, at the corner that signoff gives a command bench, and writes `model_parameters.txt` and `reference.txt` in its run folder. The figures below come from `signoff sim` of a scratch command bench that calls it, with `vcdu_pair` extracted and `gro_tdc` on the schematic, unless stated.

**Ten-millivolt steps made the core delay run the longest step.** With 25 inputs for each core, `core_delay` took 178 s at ss_cold and the whole stage 179 s, three ngspice runs at once. `tdc_zero` alone took 82 s in that run and 157 s in an earlier one on the same machine while other jobs ran, so the stage could have come near 5 minutes. The inputs now step by 20 mV (13 for each core), `core_delay` takes 102 s and the whole stage 108 s at ss_cold, 102 s at ff_hot and 101 s at tt. Between two 20 mV points a straight line misses the 10 mV points of the first run by at most 0.56 ps (0.1 mV of input) at ss_cold, at the top of the range.

**A core's delay follows the other core's input.** In `core_delay` the held core's delay rises with the swept core's input, by 0.164 ps/mV (core n) and 0.170 ps/mV (core p) at ss_cold, 0.127 and 0.132 at tt, and 0.088 and 0.093 at ff_hot, and by 0.142 and 0.147 ps/mV at ss_cold on the schematic pair. A differential input moves the two inputs in opposite directions, so the two tables alone give a time gain 3.8 % above `vcdu_gain` at ss_cold (5.336 against 5.141 ps/mV), 3.1 % at tt and 2.7 % at ff_hot, and 3.3 % at ss_cold on the schematic. The path between the cores was not traced. The parameter file now carries each core's slope against the other core's input, fitted over the held half of the sweep, and the model adds it about the held 0.25 V. With it the model's time gain at ss_cold came within 0.54 % of `vcdu_gain` (`signoff sim signoff/ramtick.toml model --corner ss_cold`, commit 39a29cb), and `block_runs.py` still prints both cross slopes and the tables' own gain on every run.

**The first point of the sweep is still settling.** `core_delay` keeps the four settling conversions of `vcdu_gain`. Core p's delay at 0.13 V still changes by 1.35 ps from the fourth settling conversion to the first measured one at ss_cold, and its 0.13 V point lies 1.3 ps above core n's, where the other points of the two cores agree within 0.25 ps. The point lies outside the input range.

**ngspice left a file name without its input.** In the noise deck `wrdata amplifier_gain_$level.dat` wrote every input to one file named `amplifier_gain_`, because ngspice expands a variable only as a word of its own. The deck writes `amplifier_gain_{$level}.dat`.

**The noise estimate can read low.** `amplifier_noise` holds the ramp node at the input and refers the output noise at `x` to the input through the low-frequency gain, 21 to 26 at ss_cold, with the pole of `x` near 50 MHz. The output noise is integrated from 1 kHz, the bin spacing of a record of 100,000 conversions, to 100 GHz, far above that pole. This gives 0.128 mV rms at ss_cold, 0.134 mV at tt and 0.151 mV at ff_hot, as an estimate. In a conversion the latch fires 1.24 ns after the ramp crosses a 0.15 V input at ss_cold (scratch transient on the extracted pair), while the time constant of `x` is about 3 ns, so the decision sees more of the amplifier's white input noise (about 14.3 nV/√Hz at ss_cold above 10 MHz) than the pole lets through. Over a noise bandwidth of 1/(2 × 1.24 ns) it would come to about 0.29 mV. This is arithmetic on the estimate, not a measurement. The source resistors of the bench are noiseless in the deck, and with their noise the figure at ss_cold would be 0.132 mV (scratch run).

## Real-number model

**Every conversion of the first model run read as over.** The ring's process in `ramtick_analog` started at the rising edge together with the solver that clears the cores' fired flags, and when it ran first it saw the previous conversion's flags and closed the window at once, so `done` never rose. The ring now waits for both flags to clear before it waits for the first core edge.

**A 2 ps input step made the ramp record slow.** With the inputs updated every 2 ps and the solver stepping at 2 ps, 2048 ramp conversions took 45 s of Icarus time. Both now step at 5 ps, and the testbench updates the inputs half a step off the solver grid, so the model always reads inputs 2.5 ps old on both cores and never in the same time slot as the update. The crossing between two solver steps is interpolated, and every ring event is placed one solver step late, the same on both cores, so the time difference carries no step error.

**Icarus 13 reads no parameter key into a string.** `$sscanf` with `%s` into a `string` variable left it empty, and `string` has no `getc` there. The key is read into a 256-bit vector and compared with string literals.

**The first planted slip in the closing path was not caught.** Closing inverters that take the first delay stage's outputs in place of the second's moved the residual zero to -0.62 step at ss_cold (`tdc_zero`, scratch copy), which by the budget's 0.435 of the residual step leaves the ENOB near 4.76 bits, above the row. Taken from the replica stage, the same slip moved the residual to -2.39 step and the model's ENOB at ss_cold to 3.41 bits (`signoff sim ... model --corner ss_cold`, scratch copy), which is the planted fault `window_closed_from_replica`.

## Crossings

<!-- crossings begin -->

Written by `make crossings` (`benches/crossings/run_crossings.py`) from runs of `benches/crossings/crossings.toml`, one bench at one corner each. `vcdu_pair` is simulated from its extracted layout, and `gro_tdc` and the Wilson loop from the schematic. The status column is the wording of `signoff sim`, which says "on the schematic" for every run here, and which judges every row at every corner of the run, also rows whose corner list in `signoff/ramtick.toml` leaves it out.

| Bench | Figure | ss_1v32_cold | ff_1v08_hot | ff_1v08_cold_cap_wcs | tt_cap_bcs | tt_cap_wcs |
|---|---|---|---|---|---|---|
| `vcdu_gain` | gain_ps_per_mv | 4.655 | 4.099 | 4.753 | 4.016 | 4.681 |
| `vcdu_gain` | linearity_pct | 0.1233 | 0.3225 | 0.1592 | 0.1887 | 0.1437 |
| `vcdu_gain` | gain_deviation_pct | -6.904 | -18.01 | -4.948 | -19.68 | -6.377 |
| `vcdu_gain` | core_slope_spread_pct | 6.065 | 7.859 | 4.462 | 6.817 | 5.637 |
| `ramp_current` | current_ua | 57.49 | 57.31 | 57.23 | 57.33 | 57.33 |
| `ramp_current` | deviation_pct | 0.04535 | 0.1089 | 0.0999 | 0.06074 | 0.06074 |
| `wilson_loop` | loop_unity_hz | 4.862e+07 | 3.839e+07 | 4.528e+07 | 4.452e+07 | 4.452e+07 |
| `wilson_loop` | loop_unity_phase_deg | -102.9 | -101.4 | -102.2 | -102.3 | -102.3 |
| `wilson_loop` | dc_gain_db | 35.74 | 34.22 | 33.97 | 34.93 | 34.93 |
| `wilson_loop` | phase_margin_deg | 77.13 | 78.58 | 77.84 | 77.69 | 77.69 |
| `ring_stage` | period_ps | 502.9 | 528.1 | 526.5 | 521.7 | 521.7 |
| `ring_stage` | stage_ps | 31.43 | 33.01 | 32.91 | 32.6 | 32.6 |
| `ring_freeze` | bad_reads | 1 | 0 | 0 | 0 | 0 |
| `tdc_zero` | rho_outn_first | 0.1247 | -0.1083 | -0.0775 | 0.0341 | 0.0341 |
| `tdc_zero` | rho_outp_first | 0.1247 | -0.1083 | -0.0775 | 0.0341 | 0.0341 |
| `tdc_zero` | rho_worst | 0.1247 | -0.1083 | -0.0775 | 0.0341 | 0.0341 |
| `tdc_zero` | code_0_width | 0.8753 | 1.108 | 1.077 | 0.9659 | 0.9659 |
| `tdc_zero` | code_minus_1_width | 0.8753 | 1.108 | 1.077 | 0.9659 | 0.9659 |
| `tdc_zero` | step_ps | 31.67 | 33.37 | 33.21 | 32.88 | 32.88 |

| Row | Limit | Corner | Value | Status |
|---|---|---|---|---|
| differential time gain over a ±200 mV input, on extracted transistors | at least 2.5, at most 6 | ss_1v32_cold | 4.6548 ps/mV | met on the schematic |
| delay linearity error over ±200 mV, on extracted transistors | at most 1.5 | ss_1v32_cold | 0.1233 % of span | met on the schematic |
| time gain against the datasheet's nominal value, at every corner | at least -15, at most 15 | ss_1v32_cold | -6.904 % | met on the schematic (stretch) |
| largest deviation of either core's delay slope over 20 mV from its mean slope over 0.15 to 0.35 V | at most 15 | ss_1v32_cold | 6.065 % | met on the schematic |
| differential time gain on the extracted pair, held below the limit by a margin for the ramp node's wire | at most 5.7 | ss_1v32_cold | 4.6548 ps/mV | met on the schematic |
| differential time gain over a ±200 mV input, on extracted transistors | at least 2.5, at most 6 | ff_1v08_hot | 4.0993 ps/mV | met on the schematic |
| delay linearity error over ±200 mV, on extracted transistors | at most 1.5 | ff_1v08_hot | 0.3225 % of span | met on the schematic |
| time gain against the datasheet's nominal value, at every corner | at least -15, at most 15 | ff_1v08_hot | -18.013 % | missed on the schematic (stretch) |
| largest deviation of either core's delay slope over 20 mV from its mean slope over 0.15 to 0.35 V | at most 15 | ff_1v08_hot | 7.859 % | met on the schematic |
| differential time gain on the extracted pair, held below the limit by a margin for the ramp node's wire | at most 5.7 | ff_1v08_hot | 4.0993 ps/mV | met on the schematic |
| differential time gain over a ±200 mV input, on extracted transistors | at least 2.5, at most 6 | ff_1v08_cold_cap_wcs | 4.7526 ps/mV | met on the schematic |
| delay linearity error over ±200 mV, on extracted transistors | at most 1.5 | ff_1v08_cold_cap_wcs | 0.1592 % of span | met on the schematic |
| time gain against the datasheet's nominal value, at every corner | at least -15, at most 15 | ff_1v08_cold_cap_wcs | -4.948 % | met on the schematic (stretch) |
| largest deviation of either core's delay slope over 20 mV from its mean slope over 0.15 to 0.35 V | at most 15 | ff_1v08_cold_cap_wcs | 4.462 % | met on the schematic |
| differential time gain on the extracted pair, held below the limit by a margin for the ramp node's wire | at most 5.7 | ff_1v08_cold_cap_wcs | 4.7526 ps/mV | met on the schematic |
| differential time gain over a ±200 mV input, on extracted transistors | at least 2.5, at most 6 | tt_cap_bcs | 4.0159 ps/mV | met on the schematic |
| delay linearity error over ±200 mV, on extracted transistors | at most 1.5 | tt_cap_bcs | 0.1887 % of span | met on the schematic |
| time gain against the datasheet's nominal value, at every corner | at least -15, at most 15 | tt_cap_bcs | -19.682 % | missed on the schematic (stretch) |
| largest deviation of either core's delay slope over 20 mV from its mean slope over 0.15 to 0.35 V | at most 15 | tt_cap_bcs | 6.817 % | met on the schematic |
| differential time gain on the extracted pair, held below the limit by a margin for the ramp node's wire | at most 5.7 | tt_cap_bcs | 4.0159 ps/mV | met on the schematic |
| differential time gain over a ±200 mV input, on extracted transistors | at least 2.5, at most 6 | tt_cap_wcs | 4.6811 ps/mV | met on the schematic |
| delay linearity error over ±200 mV, on extracted transistors | at most 1.5 | tt_cap_wcs | 0.1437 % of span | met on the schematic |
| time gain against the datasheet's nominal value, at every corner | at least -15, at most 15 | tt_cap_wcs | -6.377 % | met on the schematic (stretch) |
| largest deviation of either core's delay slope over 20 mV from its mean slope over 0.15 to 0.35 V | at most 15 | tt_cap_wcs | 5.637 % | met on the schematic |
| differential time gain on the extracted pair, held below the limit by a margin for the ramp node's wire | at most 5.7 | tt_cap_wcs | 4.6811 ps/mV | met on the schematic |
| ramp current from 0 to 0.40 V on the ramp node, against its value at 0 V | at most 1 | ss_1v32_cold | 0.04535 % | met on the schematic |
| ramp current from 0 to 0.40 V on the ramp node, against its value at 0 V | at most 1 | ff_1v08_hot | 0.10893 % | met on the schematic |
| ramp current from 0 to 0.40 V on the ramp node, against its value at 0 V | at most 1 | ff_1v08_cold_cap_wcs | 0.099898 % | met on the schematic |
| ramp current from 0 to 0.40 V on the ramp node, against its value at 0 V | at most 1 | tt_cap_bcs | 0.060742 % | met on the schematic |
| ramp current from 0 to 0.40 V on the ramp node, against its value at 0 V | at most 1 | tt_cap_wcs | 0.060742 % | met on the schematic |
| phase margin of the Wilson source's feedback loop | at least 45 | ss_1v32_cold | 77.129 degrees | met |
| phase margin of the Wilson source's feedback loop | at least 45 | ff_1v08_hot | 78.58 degrees | met |
| phase margin of the Wilson source's feedback loop | at least 45 | ff_1v08_cold_cap_wcs | 77.842 degrees | met |
| phase margin of the Wilson source's feedback loop | at least 45 | tt_cap_bcs | 77.694 degrees | met |
| phase margin of the Wilson source's feedback loop | at least 45 | tt_cap_wcs | 77.694 degrees | met |
| loaded ring stage delay, full ring with taps, keepers, reset and window switches | at most 58 | ss_1v32_cold | 31.434 ps | met on the schematic |
| loaded ring stage delay at the fast corners | at least 18 | ss_1v32_cold | 31.434 ps | met on the schematic |
| loaded ring stage delay, full ring with taps, keepers, reset and window switches | at most 58 | ff_1v08_hot | 33.007 ps | met on the schematic |
| loaded ring stage delay at the fast corners | at least 18 | ff_1v08_hot | 33.007 ps | met on the schematic |
| loaded ring stage delay, full ring with taps, keepers, reset and window switches | at most 58 | ff_1v08_cold_cap_wcs | 32.909 ps | met on the schematic |
| loaded ring stage delay at the fast corners | at least 18 | ff_1v08_cold_cap_wcs | 32.909 ps | met on the schematic |
| loaded ring stage delay, full ring with taps, keepers, reset and window switches | at most 58 | tt_cap_bcs | 32.604 ps | met on the schematic |
| loaded ring stage delay at the fast corners | at least 18 | tt_cap_bcs | 32.604 ps | met on the schematic |
| loaded ring stage delay, full ring with taps, keepers, reset and window switches | at most 58 | tt_cap_wcs | 32.604 ps | met on the schematic |
| loaded ring stage delay at the fast corners | at least 18 | tt_cap_wcs | 32.604 ps | met on the schematic |
| stops, one per phase of a lap, whose taps read 4 ns later are not the frozen phase | at most 0 | ss_1v32_cold | 1 | missed on the schematic |
| stops, one per phase of a lap, whose taps read 4 ns later are not the frozen phase | at most 0 | ff_1v08_hot | 0 | met on the schematic |
| stops, one per phase of a lap, whose taps read 4 ns later are not the frozen phase | at most 0 | ff_1v08_cold_cap_wcs | 0 | met on the schematic |
| stops, one per phase of a lap, whose taps read 4 ns later are not the frozen phase | at most 0 | tt_cap_bcs | 0 | met on the schematic |
| stops, one per phase of a lap, whose taps read 4 ns later are not the frozen phase | at most 0 | tt_cap_wcs | 0 | met on the schematic |
| residual zero offset after the logic removes its whole phases, worst of both orders; codes 0 and -1 are 1 - rho steps wide | at least -0.25, at most 0.25 | ss_1v32_cold | 0.1247 steps | met on the schematic |
| residual zero offset at the slow corners, worst of both orders | at least -0.15, at most 0.15 | ss_1v32_cold | 0.1247 steps | met on the schematic |
| residual zero offset after the logic removes its whole phases, worst of both orders; codes 0 and -1 are 1 - rho steps wide | at least -0.25, at most 0.25 | ff_1v08_hot | -0.1083 steps | met on the schematic |
| residual zero offset at the slow corners, worst of both orders | at least -0.15, at most 0.15 | ff_1v08_hot | -0.1083 steps | met on the schematic |
| residual zero offset after the logic removes its whole phases, worst of both orders; codes 0 and -1 are 1 - rho steps wide | at least -0.25, at most 0.25 | ff_1v08_cold_cap_wcs | -0.0775 steps | met on the schematic |
| residual zero offset at the slow corners, worst of both orders | at least -0.15, at most 0.15 | ff_1v08_cold_cap_wcs | -0.0775 steps | met on the schematic |
| residual zero offset after the logic removes its whole phases, worst of both orders; codes 0 and -1 are 1 - rho steps wide | at least -0.25, at most 0.25 | tt_cap_bcs | 0.0341 steps | met on the schematic |
| residual zero offset at the slow corners, worst of both orders | at least -0.15, at most 0.15 | tt_cap_bcs | 0.0341 steps | met on the schematic |
| residual zero offset after the logic removes its whole phases, worst of both orders; codes 0 and -1 are 1 - rho steps wide | at least -0.25, at most 0.25 | tt_cap_wcs | 0.0341 steps | met on the schematic |
| residual zero offset at the slow corners, worst of both orders | at least -0.15, at most 0.15 | tt_cap_wcs | 0.0341 steps | met on the schematic |

<!-- crossings end -->
