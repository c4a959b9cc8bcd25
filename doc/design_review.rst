Design review
=============

The plan was read against the requirements twice before design work started, each time by readers who had no part in it. The first reading found ten faults and the second six more. Each row gives the failing case, its severity, the fix that went into the design (or the reason for none), and the row or run that now covers it. Row names are those of ``signoff/ramtick.toml`` and its included limits.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold a real ring stage with all its loads came to 63 to 85 ps against a 58 ps plan, which gives 25 to 30 codes over ±200 mV against the 32-code row.
     - blocker
     - G raised to 5.0 ps/mV at tt. Main inverters at 8 times minimum or more, minimum keepers, equal tap buffers. The loaded stage is measured in the full ring before the cores are sized.
     - ``ramp_codes``, ``ring_stage_slow``, ``ring_stage_fast``
   * - 2
     - A ramp bench sweeping ±210 mV adds about 1.5 codes at ss_cold, so 30 codes inside ±200 mV would pass.
     - major
     - The ramp sweeps exactly -200 to +200 mV in 128 conversions.
     - ``adc_ramp`` stimulus, ``ramp_codes``
   * - 3
     - At 1.08 V, ss, 0 C and a 0.40 V crossing the transmission gate has a dead band and the Wilson output runs out of headroom. The error is odd in the input and bends the transfer at both ends.
     - major
     - Input common mode lowered to 0.25 V. Ramp current held within 1 % from 0 to 0.40 V (see case 3 of the second reading for the gate).
     - ``linearity``, ``time_gain``, ``ramp_current_flat``
   * - 4
     - A 200 fF MIM at ``cap wcs`` plus 24 to 31 fF of parasitics gives G of 5.9 to 6.1 ps/mV against the 6.0 limit.
     - blocker
     - Ramp node budgeted as a 180 fF MIM plus at most 30 fF, with the current set for 5.0 ps/mV at tt.
     - ``time_gain``
   * - 5
     - At ff_hot a stage frozen mid-swing drains its floating rails and four taps read ambiguously until capture.
     - major
     - No shared floating rails. Each main inverter has its own window switches and the keepers stay on the real rails.
     - ``ring_freeze_reads``
   * - 6
     - An ``adc_bridge`` with 0.1 and 0.9 V thresholds turns a 25 ps tap edge into two rising edges, so each Johnson counter counts twice a lap.
     - major
     - Both bridge thresholds at vdd/2, delays in picoseconds, and every whole-circuit bench fails on an unknown logic value.
     - ``adc_ramp``, ``missing_codes``
   * - 7
     - With one input above the ramp's reach the window stays open past capture, the taps are sampled while moving and ``over`` is not set.
     - major
     - ``done`` is captured with the taps. ``over`` is set and the code saturates when ``done`` was low or the magnitude is out of range.
     - ``over_range_flagged``
   * - 8
     - A 0.5 % current match needs about 1400 um² of mirror gate, beyond the block's area, and two 41 uA references did not fit the bias budget.
     - major
     - Offset budget rebalanced around a 1 % current match. 1:1 Wilson sources with both references in the power budget.
     - ``offset_sigma``, ``power``
   * - 9
     - An ENOB estimate without the moving input and the ring's start-stop skew reports about 5 bits where the budget gives 4.5 to 4.7.
     - major
     - The model solves each core's ramp against its moving input and takes the TDC's residual zero, which holds the start-stop skew, from a ``tdc_zero`` run at each corner.
     - ``enob``, ``model_agreement``
   * - 10
     - The core's 3.0 ns edge budget was below the sum of its parts.
     - minor
     - Edge budget restated as 2.86 ns, block limit 3.1 ns.
     - ``edge_window``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The falling clock edge that captures ``done`` and ``sign`` also clears the cores, so both can collapse before the logic's flip-flops see them and a good conversion reads as ``over``.
     - major
     - ``tdc_front`` holds ``done`` and ``sign`` until ``ring_rst`` rises after capture.
     - ``ring_freeze_reads`` (held flags after the clock falls), ``adc_ramp``
   * - 2
     - Taps 0 and 8 belong to one stage, so a stop at that stage can clock both lap counters wrongly and add 16 codes.
     - major
     - The second lap counter is clocked from tap 4. The decoder takes the laps from the counter whose stage is away from the wavefront.
     - logic testbench (a glitch on the wavefront stage, both sides), ``adc_ramp``
   * - 3
     - At 1.08 V, ss, 0 C a PMOS Wilson source and a PMOS-dominant gate need about 1.2 V together.
     - blocker
     - The transmission gate is NMOS-dominant and the Wilson output follows the ramp. The dummy path holds the source node at the ramp's start voltage while the clock is low.
     - ``ramp_current_flat``, ``linearity``
   * - 4
     - A shared header and footer let the charge of seven high outputs flip the wavefront stage after the window closes, so the ring keeps stepping.
     - blocker
     - Each main inverter has its own window switches, so no node is shared between stages. Output-side switches made the stage 85 ps at ss_cold, so the switches were moved to the rail side at twice the main width, where their drains load only a private node. The stage delay was measured again with them.
     - ``ring_freeze_reads``, ``ring_stage_slow``, ``ring_stage_fast``
   * - 5
     - A model that takes only a slope and a comparator delay leaves out the delay nonlinearity that the ENOB budget counts, so it can report 4.76 bits where the budget gives 4.49.
     - major
     - The model takes each core's crossing delay as a table against its own input, with a linear term in the other core's input, from a transistor run at the same corner.
     - ``enob``, ``model_agreement``
   * - 6
     - Slow transistors with the smallest MIM give G near 4.55 ps/mV, so a 62 ps stage gives only 30 codes.
     - major
     - Slow-corner stage budget lowered to 58 ps, and a project corner ``ss_cold_cap_bcs`` (slow transistors, 1.08 V, 0 C, smallest MIM) added, where every row without its own corner list must hold.
     - ``ring_stage_slow``, and ``ramp_codes``, ``time_gain`` and ``linearity`` at ``ss_cold_cap_bcs``

Review of the first build
-------------------------

The first build was read as netlists, benches and sign-off results, and the revised plan was then read against the requirements by one reader who had no part in it. Each case below was checked against the built circuit or its runs before the design was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The TDC loses part of every window, by an amount that moves with the corner. ``ring_freeze`` in 23 ps steps read long windows exactly at ff_hot, about 0.4 step low at tt and about 1.2 steps low at ss_cold, where every gap up to 135 ps read zero. Codes 0 and -1 were 2.7 to 3 steps wide at the slow corners, a dead band of about ±25 mV where the adaptive-voltage loop settles, and a loss of 1.2 steps alone would hold the ENOB near 4.0 bits.
     - blocker
     - The second core edge releases a replica of the ring's first stage, whose switches are driven by an eighth-scale copy of the ring's switch driver, so it starts as late as the ring does at every corner. Two ring-like stages follow, and the window closes after them. The logic removes four whole phases and clamps at zero. The closing switch drivers were made twice as strong, because a slow closing edge lost most ring time at ss_cold, which the replica of the opening edge does not copy.
     - ``tdc_zero_centred``, ``tdc_zero_centred_slow``, ``adc_ramp``, ``enob``
   * - 12
     - A T0 of whole stages leaves the residual at about ±0.5 step, so codes 0 and -1 are 0.5 or 1.5 steps wide, and at ff_cold a half-step code is narrower than the ramp's 3.15 mV spacing.
     - major
     - A gate load on the first delay stage adds the fraction of a stage that centres the residual, and it follows the ring over the corners. ``tdc_zero`` gives residuals from -0.068 step (ff_hot) to +0.032 step (tt) on the schematic.
     - ``tdc_zero_centred``, ``tdc_zero_centred_slow``
   * - 13
     - With every window beyond the runt region, a residual shifts every transition by the same fraction of a step. Near Nyquist 0.435 of that error falls outside the fundamental, and a line fitted to the model's codes is biased by 1.5 times the residual over the code count.
     - major
     - The ENOB budget carries 0.435 times the residual step. The model takes the residual of each order from a ``tdc_zero`` run at the same corner, and its gain from a slow ramp's transitions beyond codes 0 and -1, fitted with one slope and an intercept for each side.
     - ``enob`` and ``model_agreement``; the planted fault ``window_closed_from_replica`` (residual -2.39 step at ss_cold) is caught by ``enob``
   * - 14
     - ``done`` rose four gates after the second core edge, while the ring froze later. An input just beyond range at ss_cold fired at about 4.43 ns, ``done`` was captured high while the ring still ran, and the code read about +15 instead of +30 with ``over`` low.
     - major
     - ``done`` starts only once the window has closed after the stop path fired, and then passes four ring-like stages, about 0.43 ns at the slow corners. A window closed by the falling clock alone never raises it, so a late core edge reads as ``over`` with a saturated code.
     - ``over_range_flagged`` at tt, ss_cold and ss_hot, with one input stepped from 0.35 V beyond the ramp's reach in 20 mV steps
   * - 15
     - Subtracting K and clamping at zero would hide a negative lap count, which the first logic flags as ``over``, and give a silent zero where the loop settles.
     - minor
     - The lap count is checked before K is subtracted, and only what K takes below zero is clamped.
     - logic testbench (``make test``), a case with a negative lap count expecting ``over``
   * - 16
     - ``rst_n`` released inside the recovery window of a rising edge lets one flip-flop leave reset an edge before the other. ``ring_rst`` then stays high for a whole clock-high phase and the next code reads 0 or -1 with ``valid`` high.
     - minor
     - ``rst_n`` clears every flip-flop at once and is released through a two-flop synchronizer on ``clk``, so every flip-flop leaves reset on the same rising edge.
     - ``logic_reset`` (reset asserted and released at several offsets from both clock edges), the directed logic testbench, and the recovery checks of ``logic_flow``
   * - 17
     - At 1.08 V, ss, 0 C the amplifier tail left saturation before a 0.35 V crossing, and each core's delay slope rose from about 4 to 6.8 ps/mV across the range. Only the symmetry of the two cores held the linearity at 1.11 % (1.30 % at ``ss_cold_cap_bcs``). Scratch runs found two more causes, the transmission gate losing drive above a 0.4 V ramp while the amplifier still resolves, and the shared tail bias recovering too slowly between conversions.
     - major
     - Tail in moderate inversion (88/1 um in eleven fingers), transmission gate PMOS widened to 3 um, tail bias diode at 10 uA, loads at W/L 4, MIM 11.2 um square to keep G centred. Each core's slope now stays within 4.5 to 5.2 % of its mean at the slow corners on the schematic.
     - ``core_slope_flat`` at ss_cold, ss_hot and ``ss_cold_cap_bcs``; ``linearity``
   * - 18
     - The whole sign-off took 20 to 40 minutes on 8 cores and each corner's ramp 14 to 30 minutes (102,243 accepted time points at tt), before extraction, the model and the flow were added.
     - major
     - ngspice cuts its truncation tolerance from 7 to 1 wherever an XSPICE device is present. The whole-circuit decks restore the default, which cut the ramp's accepted time points by 48.6 % and its iterations by 40.6 % at tt on the schematic with the same 54 codes and no conversion more than one code away. The drawn pair and the TDC repairs raised the cost again, and the ramp deck now integrates with the trapezoidal rule, which came nearer than Gear to a run at ten times the tolerance: on the extracted pair the ramp at tt takes 47,205 accepted time points and 257,399 iterations, 53.8 % and 44.5 % below the first build, with 54 codes and 6 conversions one code away from Gear (design notes, "Whole-circuit benches").
     - ``rusage`` counts at the end of the ramp's log; the README's benchmark
   * - 19
     - G was 5.48 ps/mV at ss_hot on the schematic, 8.7 % inside the 6 ps/mV limit, and extraction adds wire to the ramp node at about 4 % for every 10 fF.
     - minor
     - The ramp node is drawn short (8.5 fF of wire a core, extracted). G is held at or below 5.7 ps/mV at ss_hot on the extracted pair, with at least 35 codes at ``ss_cold_cap_bcs``.
     - ``time_gain_extracted``, ``ramp_codes_margin``

Review of the reset synchronizer
--------------------------------

The two-flop reset synchronizer was read against the requirements by one reader who had no part in it and who was given only the requirements and the change. The reader worked reset releases at eleven offsets around both clock edges, resets during a conversion and in the clock-low phase, and the constraints that a timing flow needs, in a behavioural testbench of the reader's own with delayed flip-flops. One fault was reported, which the change did not cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Reset asserted in the clock-low phase of every other conversion, when the falling-edge toggle is low and the rising-edge toggle high, clears both toggles at once. Whichever leaves first, their XOR ``ring_rst`` dips low for the difference of their clear delays (50 ps with 70 and 120 ps), which releases the lap counters and the held flags for that time.
     - minor
     - ``ring_rst`` is also forced high by the synchronized reset (``!reset_n || capture_toggle ^ start_toggle``), which reaches it through one gate, ahead of either toggle's clear.
     - by reading and the reader's delayed-flip-flop run only; the zero-delay testbenches cannot show the dip
