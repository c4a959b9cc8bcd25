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

Review of the signed-off design
-------------------------------

The design signed off with ``vcdu_pair`` drawn was read as netlists, benches, constraints and design notes, with operating points probed at ss_cold and ss_hot on the schematic, the flow rerun, and the routed netlist simulated around the model in Icarus with its activity read into OpenSTA. The plan drawn from it was then read against the requirements by one reader who had no part in it. Each case below was checked against the files or runs that it names before the design was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The constraints took the ring's 0.4 ns freeze lead from the ideal falling edge at the port, but the routed logic samples ``done`` about 0.54 ns into its clock tree at the slow Liberty. A ``done`` that arrives at 5.22 ns is still captured high, the ring may have frozen at 4.82 ns, and the chosen lap counter then reaches its capture flip-flop 0.16 ns late while STA reported +0.062 ns. An input just beyond full scale whose late core edge lands 4.0 to 4.2 ns after the rising edge at ss_cold reads one lap (16 codes) low with ``over`` low. The RTL co-simulation cannot show it, because ``d_cosim`` samples at the pin with no clock-tree delay.
     - blocker
     - The taps and both lap counters are captured on the rising edge of ``done``, which rises only after the ring has frozen, so no capture flip-flop can see a moving ring whatever the latency of its tree. ``done`` and ``sign`` are still sampled on the falling clock edge, and a ``done`` that comes after it sets ``over``. The constraints hold the counters and taps against the ``done`` clock with the propagated latency of both trees.
     - ``beyond_range_read`` at ss_cold and ss_hot, whole circuit with the routed netlist co-simulated with its delays from the slow Liberty; ``logic_setup_slow`` and ``logic_setup_fast``
   * - 22
     - ``ring_freeze`` was judged at ff_hot only. At ss_cold its own checks failed by construction (flags read before ``done`` cleared, stops stepped for the ff_hot stage), and at the crossing ss, 1.32 V, 0 C one stop of 18 left a stage mid-swing 0.91 ns after the close.
     - major
     - The bench measures its own stage first and sweeps 20 stops through every phase and through the swing of a stage, reads the taps at the earliest and latest capture times that the routed logic allows after ``done`` at the Liberty corner that matches the supply, and accepts phase k or k+1 for a stop between boundaries k and k+1, counting bubbles in ``tap[7:0]``, lap errors and wrong flags as bad. A stage whose two taps read alike is counted apart as undecided, because the logic reads one side of each stage.
     - ``ring_freeze_reads`` at every corner; a scratch run at ss, 1.32 V, 0 C read no bad stop
   * - 23
     - The 1.2 mW row was met by the analog part alone (0.807 mW). The flow's vectorless 1.449 mW for the logic overstates it, but the routed netlist simulated around the model draws 0.43 mW at zero input, 0.59 mW with a full-scale sine and 1.20 mW beyond reach, so the IP drew 1.24 to 1.40 mW.
     - major
     - The logic's power comes from a simulation of the routed netlist with its activity read into OpenSTA, at zero input, a full-scale sine and an input beyond reach. The lap counters are six-bit Johnson counters with no clock tree, the capture of taps and counters moved to ``done``, the clock trees use ``sg13g2_buf_2`` and the ports are unbuffered, which brought the logic to 0.350 mW with the sine. The faster ring of case 27 raised the analog part to 0.871 mW, so the whole IP comes to 1.221 mW and the row stays open.
     - ``power``, ``power_analog_part`` and ``power_logic_part``; ``signoff/pending``
   * - 24
     - The directed logic testbench skipped a check when its queue of expected codes was empty and never checked that every expectation was used, and no test simulated the routed netlist.
     - minor
     - The testbench fails on an empty queue while checking and on expectations left at the end. ``make test`` simulates the routed netlist against the RTL around the model.
     - ``make test``
   * - 25
     - With one input below range a core fires as early as it can, earlier than the earliest in-range edge that bounds ``ring_rst`` in the constraints, and ``d_cosim`` gave ``ring_rst`` no routed delay, so a start missed by a ring still in reset was never simulated.
     - minor
     - The whole-circuit bench with the routed netlist drives inputs below range at the slow and fast corners.
     - ``beyond_range_read`` at ss_cold, ss_hot, ff_cold and ff_hot
   * - 26
     - Power after the calibration mode: its coefficients and accumulators, about 30 flip-flops clocked every conversion, would add 0.07 to 0.19 mW to the whole IP.
     - major
     - The whole IP is brought to at most 1.05 mW first, so that the calibration has about 0.15 mW, and its flip-flops are to be clocked only while calibrating.
     - the power rows, measured again once the calibration is built
   * - 27
     - With G of 4.436 ps/mV at ``ss_cold_cap_bcs`` the 36 codes needed a stage of at most 52.05 ps, against 51.7 ps. The schematic ring carried no wire on its nodes, and a folded ring with its wrap-around adds 1 to 3 fF a node, 53 to 57 ps, 34 to 32 codes.
     - blocker
     - Every ring node carries 3.6 fF of wire from a floorplan of the folded ring, which alone would have slowed the stage by about 9 ps. The window switches went from twice to four times the main width and the reset devices to minimum width, giving 50.88 ps at ``ss_cold_cap_bcs`` and 36 codes in the ramp there (scratch runs).
     - ``ring_stage_slow``, ``ramp_codes_margin`` at ``ss_cold_cap_bcs``
   * - 28
     - With the preset and clear arcs timed, the path from the synchronized reset through the toggles' clears to ``ring_rst`` showed -0.53 ns at the slow Liberty, launched from ``clk`` although that edge only follows ``rst_n``. The false path from ``clk`` to the tap clocks also left ``ring_rst``'s release of the lap counters untimed.
     - major
     - The asserting edge of the synchronized reset through the clears is cut, its release is timed for recovery and removal, and ``ring_rst``'s clear of the lap counters is bounded with minimum and maximum delays from transistor runs.
     - ``logic_setup_slow``, ``logic_hold_slow``, ``logic_setup_fast``, ``logic_hold_fast``
   * - 29
     - Extraction of both blocks roughly doubles the TDC-heavy benches, and the new benches add about 50 core-minutes, about 370 core-minutes in all against the 200 that keep a machine of two cores within 120 minutes.
     - major
     - The README gives each bench's cost, and long records stay make targets. The CI run of commit 6f3e095 took 512 core-minutes with eight runs at once on 8 cores, 204 of them in the ramp, so the budget is not met and stands in ``signoff/pending``.
     - the README's run-time table

Review of the capture at ``done``
---------------------------------

The change that moves the capture of the taps and lap counters to ``done``, shortens the lap counters, times ``ring_rst`` against the ring, resizes the tap drivers and adds a keeper switched by the window was read by one reader who had no part in it and who was given only the requirements and the change. The reader timed a hand-written counter netlist in OpenSTA at the kit's slow, typical and fast Liberty and worked the rest by arithmetic on the change's own figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The change proposed five-bit binary lap counters. Their carry into bit 4 (clock to output 0.373 ns, and4 0.296 ns, xor2 0.157 ns) arrives 0.22 ns after the next edge of an 816 ps lap at the slow Liberty, and the step from 3 to 4 breaks first at the fast one (-0.03 ns), so a window of four laps at ff_cold would read 64 codes low with ``over`` low.
     - blocker
     - The counters stay Johnson counters, one inverter in the loop, cut from 11 to 6 bits. Their 12 laps cover the 9.2 that fit between 1.7 ns and 5 ns at the fast corners.
     - ``logic_setup_slow`` and ``logic_setup_fast`` with the lap clocks at each corner's ring period
   * - 31
     - Scaling the review's logic figures by the flip-flop counts of the change gives 0.32 mW for the flip-flops clocked once a conversion and 0.07 mW at the lap rate, so the whole IP with a full-scale sine comes to 1.20 mW, with no margin and short of the 1.05 mW aim.
     - blocker
     - The logic's power is taken by group from the simulated activity of the routed netlist: 0.259 mW at zero input, 0.350 mW with the sine and 0.430 mW beyond reach. The 1.05 mW aim is not reached and stands in ``signoff/pending``.
     - ``power_analog_part``, ``power_logic_part``
   * - 32
     - A capture at ``done`` reads every conversion 189 to 428 ps after the window closes, earlier than the 0.5 ns after which a stage caught mid-swing at ss, 1.32 V, 0 C was already found undecided in about 3 % of stops.
     - major
     - A stage caught mid-swing can only give phase k or k+1 in ``tap[7:0]``, and the decoder takes its laps from the counter away from the wavefront, so an undecided stage moves the reading by at most one code. ``ring_freeze`` reads the taps at the earliest and latest capture times after ``done`` and accepts k or k+1, counting bubbles and lap errors as bad. With the wider switches of case 27, 2 to 9 of its 20 stops leave the two taps of the caught stage alike at a capture time, which the bench prints as undecided reads.
     - ``ring_freeze_reads`` at every corner
   * - 33
     - A keeper switched on by the closed window also holds the frozen pattern while ``ring_rst`` presets the ring, where it must lose to the reset devices or burn current until the next start, and its switch-off at the window's opening slows stage 0, which the replica of the start does not copy.
     - major
     - The switched keeper was not built. The ring keeps its minimum always-on keeper.
     - ``ring_freeze_reads``, ``tdc_zero_centred``
   * - 34
     - At the fast Liberty a counter's capture needs 1.05 (L_tap + 0.167) + 0.078 ns to stay below 0.189 + 0.95 L_done, which holds only while the ``done`` tree is at least about 65 ps slower than the tap tree, and the ``done`` delays were measured on the ring before the change.
     - minor
     - STA checks the counters and taps against the ``done`` clock with both trees' propagated latencies at each Liberty corner, and the ``done`` delays are taken from the TDC as built.
     - ``logic_setup_fast``, ``logic_hold_fast``
