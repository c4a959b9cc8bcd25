# Ramtick

Ramtick is a hard IP on IHP SG13G2 that measures a differential voltage 100 million times a second for a processor's adaptive-voltage loop. Two mirrored voltage-controlled delay unit (VCDU) cores turn the input into a difference between two edge times, a gated ring oscillator (GRO) counts that difference in ring-stage steps, and SystemVerilog logic forms an 8-bit two's complement code. It runs from one supply of 1.08 to 1.32 V, from 0 to 100 C, with the clock and a 10 uA bias current from the system.

```
            clk ───────────────┬─────────────────────────────────┐
                               │                                 │
 vinp ──┐   ┌──────────────────┴───────┐  outp  ┌───────────────┴──────┐  tap[15:0]  ┌────────────────┐
        ├──►│ vcdu_pair                ├───────►│ gro_tdc              ├────────────►│ ramtick_logic  ├──► code[7:0]
 vinn ──┘   │  clock_buffer            │  outn  │  tdc_front (window,  │  sign, done │  lap counters  ├──► over
 ibias ────►│  vcdu_bias               ├───────►│   sign, done)        ├────────────►│  phase decoder ├──► valid
            │  vcdu_core p, vcdu_core n│clk_int │  8 x gro_stage       │             │  code register │
            └──────────────────────────┘───────►│  tap buffers         │◄────────────┤                │
                                                └──────────────────────┘  ring_rst   └────────────────┘
```

On each rising clock edge both cores start equal ramps on their MIM capacitors. A core's output rises when its ramp crosses its own input, so the time between the two output edges is proportional to `vinp - vinn`. The ring starts at the first core edge. The second core edge releases a replica of the ring's start-up, and the window closes a time T0 after that edge, so that even two nearly equal edges give a window several stages long and the start-up loss is the same in every window. `done` rises a fixed ring-like delay after the window has closed, and its rising edge captures the frozen ring phase and both lap counts, so the capture never sees a moving ring whatever the latency of the logic's clock tree. At the falling clock edge the logic samples `sign` and `done`, and a `done` that has not risen by then marks the conversion as out of range. The count is `16 * laps + phase`; the logic removes the four phases that T0 adds and reads what lies below zero as zero, so the magnitude is `max(16 * laps + phase - 4, 0)`. A negative lap count, which only a missed counter edge can give, sets `over`. The code is `sign ? ~magnitude : magnitude` and appears at the next rising edge, so codes 0 and -1 lie either side of zero. `rst_n` clears the logic at once and is released through two flip-flops on `clk`.

The [datasheet](doc/datasheet.md) is the user guide: operating conditions, ports and timing, power, the results of each view over the corners, and the main curves.

## Results

Unless a row says otherwise, the figures come from one whole sign-off run, `signoff run signoff/ramtick.toml` on 8 cores, as `.ci/run` calls it on a clean clone of commit 6f3e095 (2026-12-21). It ended in `SIGNOFF OPEN`, with every row met except the analog part's share of the power, which `signoff/pending` lists. Every bench that uses `vcdu_pair` simulates the netlist extracted from its drawn layout (`build/layout/vcdu_pair.gds`, wire capacitance only), with the wires from the pair to the TDC as 10 fF estimates. `gro_tdc` is not drawn and is simulated from its schematic, with wire estimates from a floorplan on its ring's nodes, its window wires and its outputs. The Wilson loop bench opens the loop inside `vcdu_core`, so it stays on the schematic. `beyond_range` co-simulates the routed logic with its delays, every other whole-circuit bench the RTL. Worst is the corner that comes nearest to the limit, over the five corners of the specification and the project's sixth corner `ss_cold_cap_bcs` (slow transistors at 1.08 V and 0 C with the smallest MIM).

| Row | Limit | Worst | Range over corners | View | Bench |
|---|---|---|---|---|---|
| Differential time gain over ±200 mV | 2.5 to 6 ps/mV | 5.14 ps/mV (ss_cold) | 3.82 to 5.14 | extracted `vcdu_pair` | `vcdu_gain` |
| Delay linearity error over ±200 mV | at most 1.5 % of span | 0.44 % (ss_cold_cap_bcs) | 0.14 to 0.44 | extracted `vcdu_pair` | `vcdu_gain` |
| Input-referred offset sigma, no trim | at most 6 mV | 5.79 mV (ss_cold, 40 samples) | samples -9.5 to +16.5 mV | extracted `vcdu_pair` | `vcdu_offset` |
| Samples with both edges inside the 5 ns clock-high phase | at least 39 of 40 | 40 of 40 (ss_cold and ss_hot) | latest edge 3.27 to 3.42 ns | extracted `vcdu_pair` | `vcdu_window` |
| Wilson loop phase margin | at least 45 degrees | 77.7 degrees (tt) | 77.7 to 80.0 | schematic `vcdu_core` | `wilson_loop` |
| Codes across the ±200 mV ramp, logic co-simulated | at least 32 | 36 (ss_cold_cap_bcs) | 36 to 70 | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Missing codes | 0 | 0 | 0 at every corner | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Code steps against the ramp | 0 at tt | 0 | 0 at every corner | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Supply power at 1.2 V, 27 C, tt, full-scale sine, analog part | at most 1.2 mW | 0.871 mW | | extracted `vcdu_pair`, schematic `gro_tdc` | `power` |
| ENOB at 49.71 MHz, -0.5 dBFS, ss_cold and ss_hot | at least 4.5 bits | 5.18 bits (ss_cold) | 5.18 to 5.27 | model | `model` |
| ENOB (stretch) | at least 4.8 bits | 5.18 bits (ss_cold), met | 5.18 to 5.27 | model | `model` |
| Model time gain against the two-core sweep of `vcdu_gain` | within 5 % | 0.66 % (ss_hot) | 0.03 to 0.66 | model against extracted `vcdu_pair` | `model` |
| Failures of the self-checking bench around the model | 0 | 0 | 7471 conversions checked | RTL and model in Icarus | `logic_bench` |
| Unknown outputs after reset | 0 | 0 | 150 reset cases | RTL and model in Icarus | `logic_bench` |
| Route violations | 0 | 0 | | logic routed by the kit's stock flow | `logic_flow` |
| Setup and hold slack at the slow Liberty, 5 % derate | at least 0 ns | setup +0.014 ns | hold +0.087 ns | routed logic | `logic_flow` |
| Setup and hold slack at the fast Liberty, 5 % derate | at least 0 ns | setup +0.023 ns | hold +0.055 ns | routed logic | `logic_flow` |
| Time gain within ±15 % of 5.0 ps/mV (stretch) | ±15 % | -23.6 % (ff_cold), missed | -23.6 to +2.8 | extracted `vcdu_pair` | `vcdu_gain` |

The project adds rows of its own where a budget or a repair needs watching.

| Row | Limit | Worst | Range | View | Bench |
|---|---|---|---|---|---|
| Each core's delay slope against its mean, 0.15 to 0.35 V (ss_cold, ss_hot, ss_cold_cap_bcs) | within ±15 % | 6.1 % (ss_cold) | 4.5 to 6.1 | extracted `vcdu_pair` | `vcdu_gain` |
| Time gain at ss_hot | at most 5.7 ps/mV | 5.03 ps/mV | | extracted `vcdu_pair` | `vcdu_gain` |
| Ramp current from 0 to 0.40 V on the ramp node (ss_cold) | at most 1 % | 0.27 % | | extracted `vcdu_pair` | `ramp_current` |
| Loaded ring stage at the slow corners | at most 58 ps | 50.9 ps (ss_cold) | 50.7 to 50.9 | schematic `gro_tdc` with wire estimates | `ring_stage` |
| Loaded ring stage at the fast corners | at least 18 ps | 22.1 ps (ff_cold) | 22.1 to 23.4 | schematic `gro_tdc` with wire estimates | `ring_stage` |
| Frozen-ring reads of 20 stops, bad at a routed capture time after `done`, every corner | 0 bad reads | 0 | 0 at every corner | schematic `gro_tdc` | `ring_freeze` |
| Residual TDC zero offset, both orders, every corner | within ±0.25 step | -0.098 step (ff_hot) | -0.098 to +0.083 | schematic `gro_tdc` | `tdc_zero` |
| Residual TDC zero offset at ss_cold and ss_hot | within ±0.15 step | -0.024 step (ss_hot) | -0.024 to -0.015 | schematic `gro_tdc` | `tdc_zero` |
| Code steps against the ramp, every corner | 0 | 0 | 0 at every corner | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Codes at ss_cold_cap_bcs | at least 35 | 36 | | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Conversions with one input stepped out of range that neither follow their sweep nor set `over` (tt, ss_cold, ss_hot) | 0 | 0 | 0 at all three | extracted `vcdu_pair`, schematic `gro_tdc` | `over_range` |
| Conversions beyond full scale (ss_cold, ss_hot) or below range (ss and ff, both temperatures) that neither read within one code of floor(gap / stage) nor set `over` | 0 | 0 | 0 at all four | extracted `vcdu_pair`, schematic `gro_tdc`, routed logic with its delays | `beyond_range` |
| Analog part's share of the whole IP's 1.2 mW, tt, full-scale sine | at most 0.84 mW | 0.871 mW, missed | | extracted `vcdu_pair`, schematic `gro_tdc` | `power` |
| Logic's share of the whole IP's 1.2 mW, tt, full-scale sine | at most 0.36 mW | 0.350 mW | zero input 0.259, beyond reach 0.430 | routed logic, simulated activity, typical Liberty | `logic_flow` |

The model's noise term is an estimate from `.noise` on each core's amplifier (schematic), 0.18 to 0.22 mV rms for the pair over the corners. The codes per corner are 54 at tt, 40 at ss_cold and ss_hot, 70 at ff_cold, 66 at ff_hot and 36 at ss_cold_cap_bcs. `tdc_zero` converts once from the circuit's operating point. In continuous conversion the ring's floating switch nodes keep charge from the previous conversion, so codes 0 and -1 are wider than `1 - ρ` steps and the ±0.25-step row fails. The whole IP draws 1.221 mW with the full-scale sine (analog part 0.871 mW on transistors, logic 0.350 mW), above the specification's 1.2 mW, and 1.061 mW with both inputs at zero (datasheet, "Power"). `ring_freeze` also prints the stops at which the two taps of a caught stage read alike at a capture time (2 to 9 of 20 in scratch runs), which the logic, reading one tap of each stage, decodes as phase k or k+1.

`signoff run signoff/vcdu_pair.toml` judges the drawn pair alone: zero DRC errors, an LVS match with the schematic, and its ramp current within 0.27 % from 0 to 0.40 V at tt, ss_cold and ff_hot on the extracted netlist. It ends in `SIGNOFF PASS`, with its planted layout fault caught by LVS. The four planted faults of `signoff/ramtick.toml` are each caught: a Wilson gate wired to its drain by `time_gain`, narrow amplifier tails by `core_slope_flat`, the TDC's window closed from the replica stage by `enob` (3.65 bits at ss_cold in the CI run's fault check), and the decoder taking its laps from the counter at the wavefront by `logic_bench`.

The same rows at the crossings of the specification's ranges (ss at 1.32 V and 0 C, ff at 1.08 V and 100 C, ff at 1.08 V and 0 C with the largest MIM, tt with the smallest and the largest MIM) are in the design notes, section "Crossings", from `make crossings` on the design before the capture moved to `done` and the ring's switches were widened. All rows were met there except one frozen-ring read at ss, 1.32 V, 0 C and the stretch row on the time gain's spread, missed at ff, 1.08 V, 100 C (-18.0 %) and at tt with the smallest MIM (-19.7 %) as it is at the fast corners. The reworked `ring_freeze` reads no bad stop of 20 at ss, 1.32 V, 0 C on the present design (scratch `signoff sim` run at that corner), and the other crossings have not been run again.

`signoff/pending` holds four items: the analog part's share of the power, the whole IP's 1.05 mW aim, the check of the logic's Liberty power against the kit's standard-cell SPICE, which is not built, and the CI run's time. The first is a row of `signoff/ramtick.toml`, so that configuration ends in `SIGNOFF OPEN`, and `signoff/vcdu_pair.toml` ends in `SIGNOFF PASS`.

### Run time

The CI run of commit f665b47, `.ci/run` on a clean clone (2026-12-22) on this machine of 8 cores with an empty HOME, took 39 minutes 58 seconds of wall time and 262 core-minutes of user and system time (`/usr/bin/time -v`). The sign-off's rows took 30 minutes of it, its planted faults 6 and the pair's configuration under a minute, and `make test`, the layout and the routed logic's build about 4 minutes. That commit changed only documents, and its run gave the same value for every row of the datasheet's results tables as the run of commit 6f3e095 that the tables above quote, which took 74 minutes 56 seconds and 512 core-minutes; the cause of the difference in time was not found. Both are above the 200 core-minutes that keep a machine of 2 cores within 120 minutes, and `signoff/pending` lists it. The whole-circuit ramp at tt took 1027 s of ngspice's analysis time in the run of f665b47, 2077 s in that of 6f3e095 and 581 s alone, so with eight runs at once each ngspice run goes slower than alone and the core-minutes measured here overstate what a machine of 2 cores would spend.

Each bench's cost in the CI run of f665b47, as the wall time of its runs added up over its corners and samples while eight runs shared the machine (from the start and end times of each run's log):

| Bench | Runs | Minutes, added up | Longest run, minutes |
|---|---|---|---|
| `adc_ramp` | 6 | 101.9 | 17.3 |
| `vcdu_window` | 80 | 23.7 | 0.4 |
| `model` | 6 | 23.1 | 4.3 |
| `vcdu_offset` | 40 | 14.7 | 0.5 |
| `vcdu_gain` | 6 | 11.4 | 2.0 |
| `ring_freeze` | 6 | 11.4 | 2.1 |
| `beyond_range` | 4 | 10.9 | 3.9 |
| `over_range` | 3 | 9.2 | 3.3 |
| `tdc_zero` | 6 | 8.7 | 1.6 |
| `power` | 1 | 5.8 | 5.8 |
| `logic_flow` | 1 | 2.5 | 2.5 |
| `ring_stage` | 4 | 1.9 | 0.5 |
| `logic_bench` | 1 | 0.8 | 0.8 |
| `wilson_loop`, `ramp_current` | 7 | 0.0 | 0.0 |

The whole-circuit ramp is the longest bench. Its cost is counted in ngspice's own figures (`rusage all` at the end of `benches/adc_ramp.sp`), so that it does not depend on the machine:

| Ramp at tt | Accepted time points | Rejected time points | Iterations | Codes |
|---|---|---|---|---|
| First build: schematic, Gear, `trtol` 1 (design notes, "Whole-circuit benches") | 102243 | 42577 | 464180 | 54 |
| Release of commit 1be1af6: extracted `vcdu_pair`, trapezoidal rule, `xtrtol=7` | 47615 (-53.4 %) | 19181 | 259686 (-44.1 %) | 54 |
| This release (CI runs of 6f3e095 and f665b47) | 49821 (-51.3 %) | 21531 | 272206 (-41.4 %) | 54 |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V, one supply, 1.2 V nominal |
| Temperature | 0 to 100 C |
| Clock | 100 MHz, 50 % duty, from the system, also the logic's clock |
| Bias | 10 uA into `ibias` |
| Input | each input 0.15 to 0.35 V, common mode 0.25 V |
| Full scale | ±200 mV differential |
| Ramp capacitor | `cap_cmim`, 11.2 um square, in each core: 190 fF typical by the kit's model (1.5 fF/um² and 0.04 fF/um), 10 % less at `cap bcs` |
| Output | 8-bit two's complement `code`, `over`, `valid` |

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `vinp`, `vinn` | in | 0.15 to 0.35 V each |
| `clk` | in | 100 MHz clock |
| `ibias` | in | 10 uA into the pin |
| `code[7:0]` | out | two's complement, positive when `vinp` is above `vinn`, valid from the rising edge after the conversion |
| `over` | out | input out of range, because a core did not fire, `done` had not risen by the falling clock edge, the lap count is negative or the magnitude exceeds 127, and the code is saturated |
| `valid` | out | high from the first whole conversion after reset |
| `rst_n` | in | asynchronous reset of the logic, active low |

`code`, `over`, `valid` and `rst_n` are ports of the logic (`rtl/ramtick_logic.sv`). The analog part (`circuit/ramtick.spice`) brings out `tap[15:0]`, `sign` and `done` to the logic and takes `ring_rst` back through a kit buffer.

## Circuit

Every block is a hand-written SPICE subcircuit in `circuit/`, one block a file, with the reason for each size beside the device. `vcdu_pair` is drawn (see Layout), and its extraction replaces its schematic in the benches. The wires from the pair to the TDC, and the wires inside `gro_tdc`, which is not drawn, are plain capacitors marked as estimates.

| Block | File | Contents |
|---|---|---|
| `ramtick` | `ramtick.spice` | `vcdu_pair`, `gro_tdc` and the kit buffer that takes `ring_rst` from the logic |
| `vcdu_pair` | `vcdu_pair.spice`, drawn by `layout/vcdu_pair.py` | `clock_buffer`, `vcdu_bias` and two `vcdu_core`, placed as mirror images |
| `vcdu_core` | `vcdu_core.spice` | Wilson source, transmission gate and dummy path, reset switch, ramp MIM, current-steering amplifier with an 88/1 um tail, latch, output inverter |
| `vcdu_bias` | `vcdu_bias.spice` | NMOS input mirror, one reference current for each Wilson source, amplifier tail bias, raised gate voltage |
| `clock_buffer` | `clock_buffer.spice` | inverter chain giving `clk_int` and `clkb_int` to both cores |
| `gro_tdc` | `gro_tdc.spice` | `tdc_front`, eight `gro_stage`, sixteen tap buffers |
| `tdc_front` | `tdc_front.spice` | start and stop steps from the two core edges, a replica of the ring's start-up that closes the window T0 after the second edge, switch drivers, arbiter for `sign`, `done` raised 0.19 to 0.44 ns after the window closes through one ring-like stage with a gate load, both held until `ring_rst` |
| `gro_stage` | `gro_stage.spice` | two clocked main inverters with private rail-side window switches at four times their width, a minimum cross-coupled keeper on the real rails, minimum reset devices |
| `ramtick_logic` | `rtl/ramtick_logic.sv` | reset synchronizer, two six-bit Johnson lap counters (taps 0 and 4), capture of the taps and counters on `done`, phase decoder, removal of the four zero phases with the clamp at zero, code register, `over`, `valid`, `ring_rst` |

The Wilson source is the low-voltage form (B. A. Minch, "Low-Voltage Wilson Current Mirrors in CMOS", ISCAS 2007), in which the input node drives the mirror gates and the middle devices sit on the raised gate `vcasc`. The transmission gate is NMOS-dominant, so the Wilson output follows the ramp. This keeps the ramp current within 0.3 % from 0 to 0.40 V at 1.08 V, slow, 0 C, where a PMOS-dominant gate acting as a cascode does not fit. While the clock is low the Wilson current flows to ground through the dummy path, so the source node waits at the ramp's start voltage.

The ring's window switches sit on the rail side of each main inverter, one private pair for each inverter, so that no node is shared between stages. A stage caught mid-swing when the window closes is restored by its keeper, and at most that one stage can be read either way.

The lap counters are clocked from taps 0 and 4, which belong to different stages. The decoder takes the lap count from the counter whose stage is away from the frozen wavefront, so a tap that is read one way by a counter and the other way by the phase capture cannot add a lap.

## Layout

![vcdu_pair layout](doc/vcdu_pair_layout.png)

`layout/vcdu_pair.py` draws `vcdu_pair` with klayout.db: it places the kit's PCells one at a time and draws every wire, via and label from written coordinates (`make layout`, into `build/layout/vcdu_pair.gds`; the GDS is not committed). `layout/plot.py` makes the picture above from the GDS (`make layout-plot`). The block is 133.3 by 35.7 um, 4759 um² by the sign-off's figure. Core p and core n are one cell placed twice, core p as the mirror image, with the clock buffer on the axis feeding both by mirror-image branches on metal3. The reference devices and the input mirror device share one interdigitated row with dummies along the bottom, under the two identical MIM capacitors. Each core's Wilson pair is one interdigitated row with dummies, each amplifier's input pair is in common centroid with dummies, and a substrate-tie guard ring surrounds each amplifier. The ramp node runs straight from the switches to the input pair and carries 8.5 fF of extracted wire in each core. Every port is labelled on metal in the top cell. The design notes, section "Layout", give each structure and each slip met while drawing.

## Using the project

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and the Icarus shim for `d_cosim`, Icarus Verilog 13, klayout with its Python module, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (platform ihp-sg13g2), Python 3 with numpy, pytest and matplotlib, and `signoff`, the sign-off tool that the project needs to judge every figure against the specification (it runs magic and netgen for extraction, DRC and LVS). Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To set up a fresh machine and pass the tests, run:

```
bash .ci/run
```

It installs the packages it uses, builds the logic, runs `make test` (the directed logic testbench, the bench around the model, the routed netlist against the RTL around the model, which runs the flow first if its routed netlist is missing, and the Python tests), draws the layout, builds the routed logic with its delays for co-simulation (`make gate-logic`), prints `signoff/pending` and runs both sign-off configurations. To set up a fresh machine and run the main job, the full-scale ramp at tt on the extracted pair with the logic co-simulated, and print its codes, run:

```
bash .ci/ramp
```

The ramp at tt took 581 s of ngspice's analysis time when run alone (design notes, "Whole-circuit benches"); `make ramp` runs it once the machine is set up. `make test` alone takes about a minute. To run one bench at one corner while you work, use `signoff sim signoff/ramtick.toml BENCH --corner CORNER --samples 0`. `make flow` runs the logic through the kit's stock OpenROAD flow, its timing at both Liberty corners and its power from simulated activity (about 4 minutes), and `make gate-logic` then writes its SDF at the slow and fast Liberty and compiles the routed netlist for `d_cosim`, checking that Icarus applied the delays. After a whole sign-off, `make model-records` runs the longer records on the model (DNL and INL, spectra at four frequencies, ENOB at every corner) and `make plots` redraws the datasheet's curves, and `doc/plots/datasheet_tables.py --run "..."` rewrites its results tables from the run. `make crossings` runs each block's shortest bench once at the crossing corners, from `benches/crossings/crossings.toml`, which CI does not run, and writes the table in the design notes, two runs at a time.

| Folder | Contents |
|---|---|
| `circuit/` | SPICE subcircuits, one block a file |
| `layout/` | the drawing script of `vcdu_pair` and the script of its picture |
| `rtl/` | conversion logic and its `d_cosim` wrappers for the RTL and the routed netlist |
| `model/` | real-number model of the converter and its conversion run |
| `flow/` | the logic's stock-flow configuration, constraints, timing, SDF and power scripts, and the gate-level runs around the model |
| `benches/` | ngspice testbenches, their scripts in `post/`, the shared logic hookup in `common/`, the model's block runs and figures in `model/`, the logic bench's runner in `logic/`, the crossings' configuration and runner in `crossings/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | logic testbenches, Python tests, their cases, planted faults |
| `doc/` | datasheet and its curves, design review, design notes, layout picture, the scripts of the curves and tables in `plots/` |
| `.ci/` | `run` (CI), `ramp` (main job), `setup` (packages and tool checks for both) |
