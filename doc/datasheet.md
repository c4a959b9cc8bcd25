# Ramtick datasheet

Ramtick is a voltage monitor for a processor's adaptive-voltage loop, delivered as a hard IP on IHP SG13G2. It converts a differential input of ±200 mV into an 8-bit two's complement code 100 million times a second, from one supply of 1.08 to 1.32 V. Two mirrored voltage-controlled delay unit (VCDU) cores turn the input into two edges whose time difference follows `vinp - vinn`. A gated ring oscillator counts that difference in steps of one ring stage, and the conversion logic forms the code. The analog part is built from `sg13_lv` MOS devices and `cap_cmim` capacitors, and the logic is synthesisable SystemVerilog.

Every figure in this datasheet names the run that made it and its view. The transistor figures come from the extracted `vcdu_pair` (drawn layout, wire capacitance) with the TDC on its schematic, the model figures from the real-number model whose parameters come from those transistor runs at the same corner, and the logic figures from the RTL in Icarus and from the routed logic.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply `vdd` | 1.08 to 1.32 V, 1.2 V nominal, one supply for the analog part and the logic |
| Temperature | 0 to 100 C |
| Clock `clk` | 100 MHz, 50 % duty, the conversion rate is 100 MS/s |
| Bias `ibias` | 10 uA into the pin |
| Inputs `vinp`, `vinn` | 0.15 to 0.35 V each, common mode 0.25 V |
| Full scale | ±200 mV differential |
| Ramp capacitor | `cap_cmim`, 11.2 by 11.2 um in each core, about 190 fF typical |
| Time gain, nominal | 5.0 ps/mV, the design target against which the spread over the corners is stated |
| TDC step | one loaded ring stage |

The time gain G and the ring stage both move with the process corner, supply and temperature, so the size of one code (the LSB, the stage divided by G) moves with them. The table gives them from the CI run of commit 6f3e095 (extracted `vcdu_pair` for G, schematic `gro_tdc` with its wire estimates for the stage), with the stage at tt and at `ss_cold_cap_bcs` from `signoff sim` runs of `ring_stage` on the same design.

| Corner | Process, supply, temperature | G (ps/mV) | Stage (ps) | LSB (mV) | Codes over ±200 mV |
|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 4.35 | 32.4 | 7.45 | 54 |
| ss_cold | ss, 1.08 V, 0 C | 5.14 | 50.9 | 9.90 | 40 |
| ss_hot | ss, 1.08 V, 100 C | 5.03 | 50.7 | 10.08 | 40 |
| ff_cold | ff, 1.32 V, 0 C | 3.82 | 22.1 | 5.80 | 70 |
| ff_hot | ff, 1.32 V, 100 C | 3.85 | 23.4 | 6.09 | 66 |
| ss_cold_cap_bcs | ss, 1.08 V, 0 C, smallest MIM | 4.44 | 50.9 | 11.47 | 36 |

Codes 0 and -1 lie either side of zero (mid-riser). At full scale the magnitude reaches 17 to 34 depending on the corner. A later start-up calibration of G against a known input can remove the spread.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `vinp`, `vinn` | in | analog inputs, 0.15 to 0.35 V each |
| `ibias` | in | 10 uA bias current into the pin |
| `clk` | in | 100 MHz clock for the analog part and the logic |
| `rst_n` | in | asynchronous reset of the logic, active low |
| `code[7:0]` | out | two's complement, positive when `vinp` is above `vinn` |
| `over` | out | input out of range, code saturated |
| `valid` | out | high from the first whole conversion after reset |

Inside the IP the analog part (`circuit/ramtick.spice`) passes `tap[15:0]`, `sign` and `done` to the logic (`rtl/ramtick_logic.sv`) and takes `ring_rst` back through a kit buffer. These are not for your use.

## Conversion and timing

Each rising edge of `clk` starts a conversion. Both cores start equal ramps on their capacitors, and a core's output rises when its ramp crosses its input. The ring runs from the first core edge until a fixed time T0 after the second, and then freezes. `done` rises a fixed ring-like delay after the window has closed, and its rising edge captures the frozen ring phase and both lap counts in the logic. On the falling edge the logic samples `sign` and `done`. The magnitude is the ring's count less the four phases of T0, clamped at zero, and the code is

    code = sign ? -1 - magnitude : magnitude

where `sign` is high when `vinp` lies below `vinn`. An ideal converter of LSB q therefore gives `code = floor(x / q + rho)` for an input x ≥ 0 and `-1 - floor(-x / q + rho)` below zero, where rho is the TDC's residual zero in steps on one conversion from the operating point. In continuous conversion rho is more negative, so codes 0 and -1 are wider than one step.

| Time after the rising edge | Event | Slow corners (ss, 1.08 V) | Fast corners (ff, 1.32 V) |
|---|---|---|---|
| 0 | conversion starts | | |
| `ring_rst` released at the ring | through the routed logic and the kit buffer | 1.36 to 1.53 ns | 0.58 to 0.65 ns |
| core edges | inputs from 0.15 to 0.35 V, mismatch included | up to 3.42 ns | from 1.76 ns |
| ring frozen | latest core edge, stop path and T0 | up to about 4.1 ns | |
| `done` rises | after the window closes | 0.44 ns later | 0.19 to 0.21 ns later |
| taps and lap counts captured | `done` through the logic's capture tree | 0.39 to 0.40 ns after `done` | 0.16 ns after `done` |
| 5 ns | falling edge, `sign` and `done` sampled | 0.39 ns into the clock tree | 0.16 ns into the clock tree |
| after the falling edge | logic raises `ring_rst`, which clears the lap counters and releases `sign` and `done` | | |
| 10 ns | `code`, `over` and `valid` of this conversion change at the next rising edge | | |

The release of `ring_rst` comes from the routed logic's timing at the slow and fast Liberty (`flow/sta.tcl`, routed delays from the clock edge of 1.25 to 1.42 ns and 0.52 to 0.60 ns) plus the kit buffer (0.107 and 0.053 ns). The core edges come from `vcdu_gain` and `vcdu_window` on the extracted pair, the `done` delays from `ring_freeze` on the TDC's schematic, and the capture latencies from the routed logic. A `done` arriving up to 0.34 ns after the falling edge at the slow Liberty (0.15 ns at the fast one) is still sampled high, and the logic's constraints show that every `done` of an input inside the range arrives in time.

The code of a conversion appears one clock period after its start, and holds for one period. Sample it on the falling edge, or on the next rising edge with the output delay that your timing allows (the logic's flow assumes a user flip-flop with 4 ns of the period left for its path).

`over` is set and the code saturates to 127 or -128 when a core did not fire, when `done` had not risen by the falling edge (an input far beyond range), when the lap count is negative, or when the magnitude exceeds 127.

`rst_n` clears the logic at once and is released through two flip-flops on `clk`. Hold it low for at least one clock period. After its release the second rising edge ends the reset, the third starts the first whole conversion, and its code appears at the fourth with `valid` high. `valid` stays low until then, so no conversion that never ran is marked valid. After power-up the cores' bias settles from the 10 uA on `ibias`, and `valid` does not wait for it, so the first codes marked valid can be wrong. Hold `rst_n` low until `vdd` and `ibias` have settled.

## Power

The whole IP's power is the sum of the analog part on transistors and the logic from its simulated activity, at 1.2 V, 27 C, tt.

| Input | Analog part | Logic | Whole IP |
|---|---|---|---|
| both inputs at 0.25 V | 0.802 mW | 0.259 mW | 1.061 mW |
| full-scale sine at 49.71 MHz, -0.5 dBFS | 0.871 mW | 0.350 mW | 1.221 mW |
| `vinp` beyond the ramp's reach | 1.277 mW | 0.430 mW | 1.707 mW |

The analog part comes from `power` (extracted `vcdu_pair`, schematic `gro_tdc`, logic co-simulated, CI run of commit 6f3e095), with 16 conversions of the sine, then 8 at zero and 8 with `vinp` at 0.7 V. The logic's figures come from the routed netlist simulated around the real-number model in Icarus for 1024 conversions at each input (`vinp` at 1.10 V beyond reach), with its activity read into OpenSTA at the typical Liberty (`logic_flow`, same run). OpenSTA adds the kit Liberty's unconditional clock power group of each flip-flop to its conditional ones, which would count 0.201 mW of the sine's figure twice, so the flow reads a copy of the Liberty without those groups; an idle flip-flop then gives 3.20 uW against 3.17 uW worked by hand from the tables. The logic's figure has not been checked against the kit's standard-cell SPICE. With the sine the whole IP draws 1.221 mW, above the 1.2 mW of the specification, and the row stays open in `signoff/pending`. Most of the rise over the first build's analog part (0.778 mW with the same sine) comes from the ring's wider window switches, which keep the code count with the wire of a drawn ring on its nodes. An input beyond reach keeps the ring and the lap counters running until the falling edge.

## Results

Each row gives the least and the greatest value over the corners with the corner that gave it, and the value at tt. A row with a restricted corner list shows its one value with its corner. The corners are those of the specification (tt at 1.2 V and 27 C, ss and ff at 1.08 and 1.32 V with 0 and 100 C) and the project's `ss_cold_cap_bcs` (slow transistors at 1.08 V and 0 C with the smallest MIM).

<!-- results begin -->

Generated by `doc/plots/datasheet_tables.py` from the CI run of commit 6f3e095 (2026-12-21, `.ci/run` on a clean clone); do not edit by hand.

### Extracted layout

| Row | Limit | Min | Typ (tt) | Max | View | Bench |
|---|---|---|---|---|---|---|
| Differential time gain over ±200 mV | 2.5 to 6 ps/mV | 3.819 (ff_cold) | 4.348 | 5.141 (ss_cold) | extracted `vcdu_pair` | `vcdu_gain` |
| Delay linearity error over ±200 mV | at most 1.5 % of span | 0.138 (ff_cold) | 0.163 | 0.445 (ss_cold_cap_bcs) | extracted `vcdu_pair` | `vcdu_gain` |
| Input-referred offset sigma, no trim, 40 samples | at most 6 mV |  | 5.787 (ss_cold) |  | extracted `vcdu_pair` | `vcdu_offset` |
| Share of 40 samples with both edges in the clock-high phase | at least 0.975 |  | 1 at all 2 corners |  | extracted `vcdu_pair` | `vcdu_window` |
| Each core's slope against its mean, 0.15 to 0.35 V | within ±15 % | 4.49 (ss_hot) |  | 6.125 (ss_cold) | extracted `vcdu_pair` | `vcdu_gain` |
| Ramp current from 0 to 0.40 V on the ramp node | at most 1 % |  | 0.265 (ss_cold) |  | extracted `vcdu_pair` | `ramp_current` |
| Time gain at ss_hot | at most 5.7 ps/mV |  | 5.027 (ss_hot) |  | extracted `vcdu_pair` | `vcdu_gain` |
| Time gain against the nominal 5.0 ps/mV (stretch) | within ±15 % | -23.6 (ff_cold) | -13 | 2.811 (ss_cold) | extracted `vcdu_pair` | `vcdu_gain` |
| Codes across the ±200 mV ramp, logic co-simulated | at least 32 | 36 (ss_cold_cap_bcs) | 54 | 70 (ff_cold) | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Codes at ss_cold_cap_bcs | at least 35 |  | 36 (ss_cold_cap_bcs) |  | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Missing codes | 0 |  | 0 at all 6 corners |  | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Code steps against the ramp | 0 |  | 0 at all 6 corners |  | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Out-of-range conversions neither in line nor flagged | 0 |  | 0 at all 3 corners |  | extracted `vcdu_pair`, schematic `gro_tdc` | `over_range` |
| Conversions beyond or below range, routed logic, neither within one code nor flagged | 0 |  | 0 at all 4 corners |  | extracted `vcdu_pair`, schematic `gro_tdc`, routed logic with its delays | `beyond_range` |
| Supply power at 1.2 V, 27 C, full-scale sine, without the logic | at most 1.2 mW |  | 0.871 |  | extracted `vcdu_pair`, schematic `gro_tdc` | `power` |
| The same, against its share of the 1.2 mW | at most 0.84 mW |  | 0.871 |  | extracted `vcdu_pair`, schematic `gro_tdc` | `power` |

`vcdu_pair` alone (its own sign-off configuration) keeps its ramp current within 0.061 % at tt, 0.265 % at ss_cold, 0.049 % at ff_hot from 0 to 0.40 V on the extracted netlist.

### Schematic

| Row | Limit | Min | Typ (tt) | Max | View | Bench |
|---|---|---|---|---|---|---|
| Wilson loop phase margin | at least 45 degrees | 77.7 (tt) | 77.7 | 80 (ff_hot) | schematic `vcdu_core` | `wilson_loop` |
| Loaded ring stage at the slow corners | at most 58 ps | 50.7 (ss_hot) |  | 50.9 (ss_cold) | schematic `gro_tdc` | `ring_stage` |
| Loaded ring stage at the fast corners | at least 18 ps | 22.1 (ff_cold) |  | 23.4 (ff_hot) | schematic `gro_tdc` | `ring_stage` |
| Frozen-ring reads of 20 stops, bad at a routed capture time after done | 0 |  | 0 at all 6 corners |  | schematic `gro_tdc` | `ring_freeze` |
| Residual TDC zero, worst of both orders | within ±0.25 step | -0.098 (ff_hot) | 0.083 | 0.083 (tt) | schematic `gro_tdc` | `tdc_zero` |
| Residual TDC zero at ss_cold and ss_hot | within ±0.15 step | -0.024 (ss_hot) |  | -0.015 (ss_cold) | schematic `gro_tdc` | `tdc_zero` |

### Model

| Row | Limit | Min | Typ (tt) | Max | View | Bench |
|---|---|---|---|---|---|---|
| ENOB at 49.71 MHz, -0.5 dBFS, 1024 conversions | at least 4.5 bits | 5.177 (ss_cold) |  | 5.268 (ss_hot) | model | `model` |
| ENOB (stretch) | at least 4.8 bits | 5.177 (ss_cold) |  | 5.268 (ss_hot) | model | `model` |
| Model time gain against `vcdu_gain` | at most 5 % | 0.029 (ff_cold) | 0.133 | 0.662 (ss_hot) | model | `model` |

The longer records on the model (`make model-records`), from the same run's parameters:

- density ss_cold: 42 inner codes, DNL -0.051 to +0.053 LSB, INL -0.190 to +0.195 LSB
- spectrum ss_cold 1.00 MHz: SINAD 32.70 dB, ENOB 5.140 bits
- spectrum ss_cold 9.99 MHz: SINAD 32.70 dB, ENOB 5.140 bits
- spectrum ss_cold 24.93 MHz: SINAD 32.83 dB, ENOB 5.161 bits
- spectrum ss_cold 49.78 MHz: SINAD 32.93 dB, ENOB 5.178 bits
- enob ss_cold 1.08 V 0 C: 5.172 bits at 49.71 MHz
- enob ss_hot 1.08 V 100 C: 5.259 bits at 49.71 MHz
- enob tt 1.20 V 27 C: 5.560 bits at 49.71 MHz
- enob ff_cold 1.32 V 0 C: 5.991 bits at 49.71 MHz
- enob ff_hot 1.32 V 100 C: 5.946 bits at 49.71 MHz
- enob ss_cold_cap_bcs 1.08 V 0 C: 5.031 bits at 49.71 MHz

### Logic

| Row | Limit | Value | View | Bench |
|---|---|---|---|---|
| Failures of the bench around the model | 0 | 0 | RTL in Icarus | `logic_bench` |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus | `logic_bench` |
| Route violations | 0 | 0 | routed logic | `logic_flow` |
| Setup slack, slow Liberty, 5 % derate | at least 0 ns | 0.014 | routed logic | `logic_flow` |
| Hold slack, slow Liberty, 5 % derate | at least 0 ns | 0.087 | routed logic | `logic_flow` |
| Setup slack, fast Liberty, 5 % derate | at least 0 ns | 0.023 | routed logic | `logic_flow` |
| Hold slack, fast Liberty, 5 % derate | at least 0 ns | 0.055 | routed logic | `logic_flow` |
| Power at 1.2 V, tt, full-scale sine, simulated activity | at most 0.36 mW | 0.35 | routed logic, typical Liberty | `logic_flow` |

<!-- results end -->

`tdc_zero` converts once from the circuit's operating point. In continuous conversion the ring's floating switch nodes keep charge from the previous conversion, so codes 0 and -1 are wider than `1 - rho` steps and the ±0.25-step row fails. The model takes its residual zero from that single conversion, so its DNL and INL at codes 0 and -1, in the records above, are smaller than the converter's in continuous conversion.

The input-referred noise in the model is an estimate from `.noise` on each core's amplifier (schematic), biased at the ramp crossing, and enters the model as a seeded random term for each conversion. The time gain's spread against the 5.0 ps/mV nominal misses the ±15 % stretch row at the fast corners and at tt, so fix G by a start-up calibration where your loop needs it.

## Curves

The curves are drawn by `make plots` (`doc/plots/datasheet_plots.py`) from the run outputs named in each title's caption below.

![Code against a slow ramp](ramp_codes.png)

Code against a slow ramp of 128 conversions from -200 to +200 mV (`adc_ramp`, extracted `vcdu_pair`, schematic `gro_tdc`, logic co-simulated, CI run of commit 6f3e095) at ss_cold, tt and ff_hot.

![Each core's delay against its input](core_delay.png)

Each core's delay from the clock edge against its own input, and its error from a straight line in percent of its span (`vcdu_gain`, extracted `vcdu_pair`, CI run of commit 6f3e095). The two cores bend alike, so the differential linearity error stays within 0.44 % of span.

![Model spectrum near Nyquist](model_spectrum.png)

Spectrum of the model's 1024 codes of a 49.71 MHz sine at -0.5 dBFS at ss_cold (`model`, CI run of commit 6f3e095).

![Model DNL and INL](model_dnl_inl.png)

DNL and INL of the model at ss_cold by code density over a slow ramp of 8192 conversions slightly beyond full scale (`make model-records` on the parameters of the CI run of commit 6f3e095). Codes 0 and -1 carry the model's single-conversion residual zero, so they are narrower here than the converter's in continuous conversion (see Results).

![vcdu_pair layout](vcdu_pair_layout.png)

Layout of `vcdu_pair`, 133.3 by 35.7 um, drawn by `layout/vcdu_pair.py` (`make layout-plot`). Core p and core n are one cell placed twice as mirror images about the clock buffer, with the bias row and the two MIM capacitors between them.

## Known limits

- The time gain moves from 3.82 ps/mV at ff_cold to 5.14 ps/mV at ss_cold, which misses the ±15 % stretch row against the 5.0 ps/mV nominal at tt and the fast corners. Calibrate G at start-up against a known input if your loop needs an absolute scale.
- A ring stage caught mid-swing when the window closes can leave its two taps alike for more than half a nanosecond. The logic reads one tap of each stage, so such a stage gives phase k or k+1 and the code moves by at most one, but `tap[15:8]` then disagree with `tap[7:0]` at the capture. `ring_freeze` counts 2 to 9 of its 20 stops so at each corner.
- The model's noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.
- The whole IP draws 1.221 mW with a full-scale sine, above the specification's 1.2 mW.

## Using the model

`model/ramtick_model.sv` is the converter as a real-number SystemVerilog model: `ramtick_analog` (the cores and the ring) around the same `rtl/ramtick_logic.sv` that the circuit uses, with real inputs `vinp` and `vinn`. Each core fires when the time since the clock edge reaches its crossing delay at the present input, from a table against its own input and a linear term in the other input. The ring quantizes the time difference with the loaded stage and the residual zero of the order in which the cores fired, and a seeded Gaussian term adds the noise estimate. The model takes its residual zero from `tdc_zero`'s single conversion, so its DNL and INL at codes 0 and -1 are smaller than the converter's in continuous conversion. Load a parameter file with `dut.analog.load(path)` before the first clock edge. The model bench writes one at each corner (`model_parameters.txt` in the run folder of `model`), and `model/model_run_tb.sv` shows how to drive the model.
