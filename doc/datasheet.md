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

The time gain G and the ring stage both move with the process corner, supply and temperature, so the size of one code (the LSB, the stage divided by G) moves with them. The table gives them from the CI run of commit 1be1af6 (extracted `vcdu_pair` for G, schematic `gro_tdc` for the stage).

| Corner | Process, supply, temperature | G (ps/mV) | Stage (ps) | LSB (mV) | Codes over ±200 mV |
|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 4.35 | 32.6 | 7.50 | 54 |
| ss_cold | ss, 1.08 V, 0 C | 5.14 | 51.0 | 9.91 | 40 |
| ss_hot | ss, 1.08 V, 100 C | 5.03 | 50.6 | 10.07 | 40 |
| ff_cold | ff, 1.32 V, 0 C | 3.82 | 22.4 | 5.88 | 68 |
| ff_hot | ff, 1.32 V, 100 C | 3.85 | 23.8 | 6.17 | 64 |
| ss_cold_cap_bcs | ss, 1.08 V, 0 C, smallest MIM | 4.44 | 51.0 | 11.49 | 36 |

Codes 0 and -1 lie either side of zero (mid-riser). At full scale the magnitude reaches 17 to 33 depending on the corner. A later start-up calibration of G against a known input can remove the spread.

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

Each rising edge of `clk` starts a conversion. Both cores start equal ramps on their capacitors, and a core's output rises when its ramp crosses its input. The ring runs from the first core edge until a fixed time T0 after the second, and then freezes. On the falling edge the logic captures the frozen ring, its lap counts, the arbiter's `sign` and `done` (both cores fired and the ring froze at least 0.4 ns before the edge). The magnitude is the ring's count less the four phases of T0, clamped at zero, and the code is

    code = sign ? -1 - magnitude : magnitude

where `sign` is high when `vinp` lies below `vinn`. An ideal converter of LSB q therefore gives `code = floor(x / q + rho)` for an input x ≥ 0 and `-1 - floor(-x / q + rho)` below zero, where rho is the TDC's residual zero in steps (within ±0.07 step over the corners, see Results).

| Time after the rising edge | Event |
|---|---|
| 0 | conversion starts, `ring_rst` falls through the logic |
| 1.7 to 3.5 ns | core edges over the input range, all corners |
| up to about 4.1 ns | ring frozen at the slow corners (latest core edge 3.42 ns over 40 mismatch samples, `vcdu_window`, and 0.63 ns from a core edge through the stop path and T0 at ss_cold, scratch run on `gro_tdc`), `done` about 0.45 ns later |
| 5 ns | falling edge, the logic captures the ring and raises `ring_rst` |
| 10 ns | `code`, `over` and `valid` of this conversion change at the next rising edge |

The code of a conversion appears one clock period after its start, and holds for one period. Sample it on the falling edge, or on the next rising edge with the output delay that your timing allows (the logic's flow assumes a user flip-flop with 4 ns of the period left for its path).

`over` is set and the code saturates to 127 or -128 when a core did not fire, when the ring did not freeze 0.4 ns before the falling edge (an input far beyond range), when the lap count is negative, or when the magnitude exceeds 127.

`rst_n` clears the logic at once and is released through two flip-flops on `clk`. Hold it low for at least one clock period. After its release the second rising edge ends the reset, the third starts the first whole conversion, and its code appears at the fourth with `valid` high. `valid` stays low until then, so no conversion that never ran is marked valid.

## Power

| Part | Power at 1.2 V, 27 C, tt | Run and view |
|---|---|---|
| Analog part, converting a ramp | 0.807 mW | `power`, extracted `vcdu_pair` and schematic `gro_tdc`, CI run of commit 1be1af6 |
| Logic | 1.449 mW, an estimate | the flow's power report at the typical Liberty (`logic_flow`, CI run of commit 1be1af6), with the ring running for one 1 ns window in every 10 ns |
| Sum | 2.256 mW | |

The specification's 1.2 mW row covers the analog part on transistors, which it meets. The logic's figure is the flow's estimate from assumed activity: the lap counters and their clock trees run at the ring's lap rate (about 1.9 GHz at tt) while the window is open, which at full scale is 0.87 ns of time difference and 0.14 ns of T0. An input far beyond range keeps the ring running until the falling edge and raises the logic's power.

## Results

Each row gives the least and the greatest value over the corners with the corner that gave it, and the value at tt. A row with a restricted corner list shows its one value with its corner. The corners are those of the specification (tt at 1.2 V and 27 C, ss and ff at 1.08 and 1.32 V with 0 and 100 C) and the project's `ss_cold_cap_bcs` (slow transistors at 1.08 V and 0 C with the smallest MIM).

<!-- results begin -->

Generated by `doc/plots/datasheet_tables.py` from the CI run of commit 1be1af6 (2026-12-21, `.ci/run` on a clean clone); do not edit by hand.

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
| Codes across the ±200 mV ramp, logic co-simulated | at least 32 | 36 (ss_cold_cap_bcs) | 54 | 68 (ff_cold) | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Codes at ss_cold_cap_bcs | at least 35 |  | 36 (ss_cold_cap_bcs) |  | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Missing codes | 0 |  | 0 at all 6 corners |  | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Code steps against the ramp | 0 |  | 0 at all 6 corners |  | extracted `vcdu_pair`, schematic `gro_tdc` | `adc_ramp` |
| Out-of-range conversions neither in line nor flagged | 0 |  | 0 at all 3 corners |  | extracted `vcdu_pair`, schematic `gro_tdc` | `over_range` |
| Supply power at 1.2 V, 27 C, converting, without the logic | at most 1.2 mW |  | 0.807 |  | extracted `vcdu_pair`, schematic `gro_tdc` | `power` |

`vcdu_pair` alone (its own sign-off configuration) keeps its ramp current within 0.061 % at tt, 0.265 % at ss_cold, 0.049 % at ff_hot from 0 to 0.40 V on the extracted netlist.

### Schematic

| Row | Limit | Min | Typ (tt) | Max | View | Bench |
|---|---|---|---|---|---|---|
| Wilson loop phase margin | at least 45 degrees | 77.7 (tt) | 77.7 | 80 (ff_hot) | schematic `vcdu_core` | `wilson_loop` |
| Loaded ring stage at the slow corners | at most 58 ps | 50.6 (ss_hot) |  | 51 (ss_cold) | schematic `gro_tdc` | `ring_stage` |
| Loaded ring stage at the fast corners | at least 18 ps | 22.4 (ff_cold) |  | 23.8 (ff_hot) | schematic `gro_tdc` | `ring_stage` |
| Frozen-ring reads at ff_hot, one stop a phase | 0 |  | 0 (ff_hot) |  | schematic `gro_tdc` | `ring_freeze` |
| Residual TDC zero, worst of both orders | within ±0.25 step | -0.066 (ff_hot) | 0.034 | 0.034 (tt) | schematic `gro_tdc` | `tdc_zero` |
| Residual TDC zero at ss_cold and ss_hot | within ±0.15 step | -0.042 (ss_cold) |  | 0.012 (ss_hot) | schematic `gro_tdc` | `tdc_zero` |

### Model

| Row | Limit | Min | Typ (tt) | Max | View | Bench |
|---|---|---|---|---|---|---|
| ENOB at 49.71 MHz, -0.5 dBFS, 1024 conversions | at least 4.5 bits | 5.206 (ss_cold) |  | 5.264 (ss_hot) | model | `model` |
| ENOB (stretch) | at least 4.8 bits | 5.206 (ss_cold) |  | 5.264 (ss_hot) | model | `model` |
| Model time gain against `vcdu_gain` | at most 5 % | 0.032 (ff_cold) | 0.056 | 0.786 (ss_hot) | model | `model` |

The longer records on the model (`make model-records`), from the same run's parameters:

- density ss_cold: 42 inner codes, DNL -0.059 to +0.081 LSB, INL -0.193 to +0.214 LSB
- spectrum ss_cold 1.00 MHz: SINAD 32.64 dB, ENOB 5.129 bits
- spectrum ss_cold 9.99 MHz: SINAD 32.70 dB, ENOB 5.139 bits
- spectrum ss_cold 24.93 MHz: SINAD 32.97 dB, ENOB 5.185 bits
- spectrum ss_cold 49.78 MHz: SINAD 33.10 dB, ENOB 5.206 bits
- enob ss_cold 1.08 V 0 C: 5.209 bits at 49.71 MHz
- enob ss_hot 1.08 V 100 C: 5.259 bits at 49.71 MHz
- enob tt 1.20 V 27 C: 5.502 bits at 49.71 MHz
- enob ff_cold 1.32 V 0 C: 5.923 bits at 49.71 MHz
- enob ff_hot 1.32 V 100 C: 5.933 bits at 49.71 MHz
- enob ss_cold_cap_bcs 1.08 V 0 C: 5.008 bits at 49.71 MHz

### Logic

| Row | Limit | Value | View | Bench |
|---|---|---|---|---|
| Failures of the bench around the model | 0 | 0 | RTL in Icarus | `logic_bench` |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus | `logic_bench` |
| Route violations | 0 | 0 | routed logic | `logic_flow` |
| Setup slack, slow Liberty, 5 % derate | at least 0 ns | 0.062 | routed logic | `logic_flow` |
| Hold slack, slow Liberty, 5 % derate | at least 0 ns | 0.292 | routed logic | `logic_flow` |
| Setup slack, fast Liberty, 5 % derate | at least 0 ns | 0.101 | routed logic | `logic_flow` |
| Hold slack, fast Liberty, 5 % derate | at least 0 ns | 0.122 | routed logic | `logic_flow` |

<!-- results end -->

The input-referred noise in the model is an estimate from `.noise` on each core's amplifier (schematic), biased at the ramp crossing, and enters the model as a seeded random term for each conversion. The time gain's spread against the 5.0 ps/mV nominal misses the ±15 % stretch row at the fast corners and at tt, so fix G by a start-up calibration where your loop needs it.

## Curves

The curves are drawn by `make plots` (`doc/plots/datasheet_plots.py`) from the run outputs named in each title's caption below.

![Code against a slow ramp](ramp_codes.png)

Code against a slow ramp of 128 conversions from -200 to +200 mV (`adc_ramp`, extracted `vcdu_pair`, schematic `gro_tdc`, logic co-simulated, CI run of commit 1be1af6) at ss_cold, tt and ff_hot.

![Each core's delay against its input](core_delay.png)

Each core's delay from the clock edge against its own input, and its error from a straight line in percent of its span (`vcdu_gain`, extracted `vcdu_pair`, CI run of commit 1be1af6). The two cores bend alike, so the differential linearity error stays within 0.44 % of span.

![Model spectrum near Nyquist](model_spectrum.png)

Spectrum of the model's 1024 codes of a 49.71 MHz sine at -0.5 dBFS at ss_cold (`model`, CI run of commit 1be1af6).

![Model DNL and INL](model_dnl_inl.png)

DNL and INL of the model at ss_cold by code density over a slow ramp of 8192 conversions slightly beyond full scale (`make model-records` on the parameters of the CI run of commit 1be1af6). Codes 0 and -1 are 1 - rho steps wide.

![vcdu_pair layout](vcdu_pair_layout.png)

Layout of `vcdu_pair`, 133.3 by 35.7 um, drawn by `layout/vcdu_pair.py` (`make layout-plot`). Core p and core n are one cell placed twice as mirror images about the clock buffer, with the bias row and the two MIM capacitors between them.

## Known limits

- The time gain moves from 3.82 ps/mV at ff_cold to 5.14 ps/mV at ss_cold, which misses the ±15 % stretch row against the 5.0 ps/mV nominal at tt and the fast corners. Calibrate G at start-up against a known input if your loop needs an absolute scale.
- A ring stage caught exactly mid-swing when the window closes regenerates through its keeper. At ss, 1.32 V, 0 C one of 18 stops of `ring_freeze` settled only 0.93 ns after the window closed, so a capture 0.5 ns after the freeze read one phase low. Such a stop lies on a code boundary, and the lap count stays right because the logic reads the counter away from the wavefront.
- The model's noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.
- The logic's power is the flow's estimate from assumed activity.

## Using the model

`model/ramtick_model.sv` is the converter as a real-number SystemVerilog model: `ramtick_analog` (the cores and the ring) around the same `rtl/ramtick_logic.sv` that the circuit uses, with real inputs `vinp` and `vinn`. Each core fires when the time since the clock edge reaches its crossing delay at the present input, from a table against its own input and a linear term in the other input. The ring quantizes the time difference with the loaded stage and the residual zero of the order in which the cores fired, and a seeded Gaussian term adds the noise estimate. Load a parameter file with `dut.analog.load(path)` before the first clock edge. The model bench writes one at each corner (`model_parameters.txt` in the run folder of `model`), and `model/model_run_tb.sv` shows how to drive the model.
