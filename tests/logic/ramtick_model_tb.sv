// Ramtick model testbench

`timescale 1ps/1fs

module ramtick_model_tb;

  localparam real Period = 10000.0;
  localparam real CommonMode = 0.25;
  localparam int  ZeroPhases = 4;
  localparam int  NoiseSeed = 20261;
  localparam int  InputSeed = 7919;
  localparam int  RandomConversions = 2000;
  localparam real RandomSpanMv = 240.0;
  localparam real RandomCommonMv = 15.0;
  localparam real ResetInputMv = 180.0;
  localparam real MidRingPs = 1800.0;
  localparam int  PrintedFailures = 40;
  localparam int  MaxGroups = 32;

  // An event this close to the capture edge races with it in the simulator
  localparam real EdgeGuardPs = 0.5;

  // A window this close to a step boundary is decided by the model's rounding
  localparam real BoundaryPs = 0.001;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vinp = CommonMode;
  real        vinn = CommonMode;
  logic [7:0] code;
  logic       over;
  logic       valid;

  ramtick_model dut (
    .clk   (clk),
    .rst_n (rst_n),
    .vinp  (vinp),
    .vinn  (vinn),
    .code  (code),
    .over  (over),
    .valid (valid)
  );

  always #(Period / 2) clk = ~clk;

  // Figures and tallies
  int failures = 0;
  int unknown_outputs = 0;
  int printed = 0;

  string group_names[MaxGroups];
  int    group_conversions[MaxGroups];
  int    group_failures[MaxGroups];
  int    group_boundaries[MaxGroups];
  int    group_edge_races[MaxGroups];
  int    groups = 0;
  int    current_group = 0;

  int covered_over_range = 0;
  int covered_full_127 = 0;
  int covered_late_done = 0;
  int covered_silent_p = 0;
  int covered_silent_n = 0;
  int covered_clamped = 0;
  int covered_ties = 0;
  int covered_counter_runts = 0;
  int covered_mid_ring_resets = 0;

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic fail(input int group, input string message);
    failures++;
    group_failures[group]++;
    if (printed < PrintedFailures) $display("FAIL %s", message);
    else if (printed == PrintedFailures) $display("further failures are counted but not printed");
    printed++;
  endtask

  // Watch the outputs for unknown values once the first reset has taken hold
  // The outputs are gathered on one wire because Icarus 13 reports
  // $isunknown of a concatenation with single-bit operands as unknown.
  wire        ring_rst = dut.ring_rst;
  wire [10:0] outputs = {ring_rst, code, over, valid};
  bit         reset_applied = 0;
  int         reset_events = 0;
  int         edges_since_release = 0;

  always @(negedge rst_n) begin
    reset_events++;
    edges_since_release = 0;
  end

  always @(outputs)
    if (reset_applied && $isunknown(outputs)) begin
      unknown_outputs++;
      if (printed < PrintedFailures)
        $display("unknown output at %.3f ps: ring_rst %b code %b over %b valid %b", $realtime,
                 ring_rst, code, over, valid);
    end

  function automatic bit unknown_sample();
    if (reset_applied && $isunknown(outputs)) begin
      unknown_outputs++;
      return 1;
    end
    return 0;
  endfunction

  // Drive each input a quarter period after capture
  real   queued_vinp[$];
  real   queued_vinn[$];
  int    queued_group[$];
  string queued_note[$];
  int    input_group = 0;
  string input_note = "idle";

  task automatic push_input(input real positive, input real negative, input string note);
    queued_vinp.push_back(positive);
    queued_vinn.push_back(negative);
    queued_group.push_back(current_group);
    queued_note.push_back(note);
  endtask

  task automatic push_differential(input real difference_mv, input string note);
    push_input(CommonMode + 0.5e-3 * difference_mv, CommonMode - 0.5e-3 * difference_mv, note);
  endtask

  always @(negedge clk) begin
    #(Period / 4);
    if (queued_vinp.size() > 0) begin
      vinp        = queued_vinp.pop_front();
      vinn        = queued_vinn.pop_front();
      input_group = queued_group.pop_front();
      input_note  = queued_note.pop_front();
    end
  end

  // Time the model's events in each conversion
  real fired_p_time;
  real fired_n_time;
  real done_time;

  always @(posedge dut.analog.fired_p) fired_p_time = $realtime;
  always @(posedge dut.analog.fired_n) fired_n_time = $realtime;
  always @(posedge dut.analog.done)    done_time = $realtime;

  // Conversion that runs now and the result expected from the last one
  int    start_group = 0;
  int    shown_group = 0;
  string start_note = "idle";
  real   start_vinp;
  real   start_vinn;
  int    start_count = 0;
  int    start_resets = 0;

  bit         pending = 0;
  bit         pending_race = 0;
  logic [7:0] pending_code;
  logic       pending_over;
  string      pending_text;

  bit         shown = 0;
  logic [9:0] shown_outputs;
  int         shown_resets;

  function automatic bit conversion_runs();
    return rst_n === 1'b1 && start_count >= 3 && start_resets == reset_events;
  endfunction

  // Form the expected result from the model's own results
  // The count is floor(|t_p - t_n| / stage + K + rho), which is what the ring
  // does in exact arithmetic. Where the window lies within BoundaryPs of a
  // step boundary, the model's sum of reals decides the step, so the count is
  // taken from ring_steps there (one of the two neighbouring counts) and the
  // conversion is tallied as a boundary case.
  task automatic expect_result(input real fall);
    bit         fired_p;
    bit         fired_n;
    bit         done_before;
    bit         race;
    bit         n_first;
    real        difference;
    real        rho;
    real        window_steps;
    real        distance;
    int         steps;
    int         nearest;
    int         magnitude;
    logic [7:0] code_value;
    logic       over_value;
    string      text;

    fired_p     = dut.analog.fired_p && fired_p_time < fall - EdgeGuardPs;
    fired_n     = dut.analog.fired_n && fired_n_time < fall - EdgeGuardPs;
    done_before = done_time >= 0.0 && done_time < fall - EdgeGuardPs;
    race        = (dut.analog.fired_p && absolute(fired_p_time - fall) <= EdgeGuardPs) ||
                  (dut.analog.fired_n && absolute(fired_n_time - fall) <= EdgeGuardPs) ||
                  (done_time >= 0.0 && absolute(done_time - fall) <= EdgeGuardPs);
    n_first     = !(fired_p && (!fired_n || dut.analog.fire_p < dut.analog.fire_n));
    $sformat(text, "%s (%s), vinp %.4f V vinn %.4f V", start_note, group_names[start_group],
             start_vinp, start_vinn);

    if (!dut.analog.fired_p) covered_silent_p++;
    if (!dut.analog.fired_n) covered_silent_n++;

    if (done_time >= 0.0 && !done_before && !race)
      fail(start_group, $sformatf("model raised done %.3f ps after capture: %s", done_time - fall, text));

    if (!done_before) begin
      over_value = 1'b1;
      code_value = n_first ? 8'h7f : 8'h80;
      if (fired_p || fired_n) covered_late_done++;
    end else begin
      if (!(fired_p && fired_n))
        fail(start_group, $sformatf("model raised done with a core silent: %s", text));
      difference = dut.analog.time_difference_ps;
      if (difference != dut.analog.fire_p - dut.analog.fire_n)
        fail(start_group, $sformatf("model time difference %.6f ps against core edges %.6f ps: %s",
                                    difference, dut.analog.fire_p - dut.analog.fire_n, text));
      if (dut.analog.fire_p == dut.analog.fire_n) covered_ties++;
      rho          = n_first ? dut.analog.rho_outn_first : dut.analog.rho_outp_first;
      window_steps = absolute(difference) / dut.analog.stage_ps + ZeroPhases + rho;
      steps        = $rtoi($floor(window_steps));
      distance     = window_steps - steps;
      if (distance > 0.5) distance = 1.0 - distance;
      if (distance * dut.analog.stage_ps < BoundaryPs) begin
        group_boundaries[start_group]++;
        nearest = $rtoi($floor(window_steps + 0.5));
        if (dut.analog.ring_steps == nearest || dut.analog.ring_steps == nearest - 1)
          steps = dut.analog.ring_steps;
        else
          fail(start_group, $sformatf("model ran %0d steps at a boundary near %0d: %s",
                                      dut.analog.ring_steps, nearest, text));
      end else if (dut.analog.ring_steps != steps) begin
        fail(start_group, $sformatf("model ran %0d steps where its transfer gives %0d (%.4f): %s",
                                    dut.analog.ring_steps, steps, window_steps, text));
      end
      if (window_steps - steps > 1.0 - dut.analog.RuntFraction && steps % 4 == 0)
        covered_counter_runts++;

      magnitude = steps > ZeroPhases ? steps - ZeroPhases : 0;
      if (steps < ZeroPhases) covered_clamped++;
      if (magnitude == 127) covered_full_127++;
      over_value = magnitude > 127;
      if (over_value) begin
        covered_over_range++;
        code_value = n_first ? 8'h7f : 8'h80;
      end else begin
        code_value = n_first ? 8'(magnitude) : ~8'(magnitude);
      end
      text = $sformatf("%s, difference %.3f ps, %0d steps", text, difference, steps);
    end

    if (race) group_edge_races[start_group]++;
    pending      = 1;
    pending_race = race;
    pending_code = code_value;
    pending_over = over_value;
    pending_text = text;
  endtask

  // Check the result shown after each rising edge
  task automatic check_result();
    bit unknown;
    unknown = unknown_sample();
    if (!reset_applied) return;

    if (rst_n !== 1'b1) begin
      if (!(ring_rst === 1'b1 && code === 8'h00 && over === 1'b0 && valid === 1'b0))
        fail(shown_group, $sformatf("in reset at %.3f ps: ring_rst %b code %b over %b valid %b",
                                    $realtime, ring_rst, code, over, valid));
      pending = 0;
    end else if (edges_since_release <= 3) begin
      if (unknown || valid !== 1'b0 || ring_rst !== (edges_since_release < 3))
        fail(shown_group, $sformatf("%0d edges after release at %.3f ps: ring_rst %b code %b over %b valid %b",
                                    edges_since_release, $realtime, ring_rst, code, over, valid));
      pending = 0;
    end else if (!pending) begin
      fail(shown_group, $sformatf("no expected result at %.3f ps", $realtime));
    end else begin
      group_conversions[shown_group]++;
      if (unknown || valid !== 1'b1 || ring_rst !== 1'b0 ||
          (!pending_race && (code !== pending_code || over !== pending_over)))
        fail(shown_group, $sformatf("%s: code %0d over %b valid %b ring_rst %b, expected code %0d over %b",
                                    pending_text, $signed(code), over, valid, ring_rst,
                                    $signed(pending_code), pending_over));
      pending = 0;
    end
  endtask

  always @(posedge clk) begin
    // Check that the last result was held until this edge
    if (shown && shown_resets == reset_events && {code, over, valid} !== shown_outputs)
      fail(shown_group, $sformatf("result changed between edges, now code %b over %b valid %b",
                                  code, over, valid));

    if (rst_n === 1'b1) edges_since_release++;
    shown_group  = start_group;
    start_group  = input_group;
    start_note   = input_note;
    start_vinp   = vinp;
    start_vinn   = vinn;
    start_count  = edges_since_release;
    start_resets = reset_events;
    fired_p_time = -1.0;
    fired_n_time = -1.0;
    done_time    = -1.0;

    #(EdgeGuardPs);
    check_result();
    shown         = reset_applied;
    shown_outputs = {code, over, valid};
    shown_resets  = reset_events;

    // Check that the ring is out of reset just before capture in a whole conversion
    #(Period / 2 - 2.0 * EdgeGuardPs);
    if (reset_applied && !unknown_sample() && ring_rst !== !conversion_runs())
      fail(start_group, $sformatf("ring_rst %b before capture at %.3f ps", ring_rst, $realtime));
  end

  // Check ring_rst after capture, then expect the conversion's result
  // The model's solver can take one more step after the falling edge, so the
  // expectation is formed once that step is over.
  always @(negedge clk) begin
    real fall;
    fall = $realtime;
    #(EdgeGuardPs);
    if (reset_applied && (unknown_sample() || ring_rst !== 1'b1))
      fail(start_group, $sformatf("ring_rst %b after capture at %.3f ps", ring_rst, $realtime));
    #(dut.analog.SolveStep + 1.0 - EdgeGuardPs);
    if (conversion_runs()) expect_result(fall);
  end

  // Start a group of conversions and report it once all are checked
  task automatic begin_group(input string name);
    if (groups == MaxGroups) $fatal(1, "bench: more than %0d groups", MaxGroups);
    group_names[groups] = name;
    current_group = groups;
    groups++;
  endtask

  task automatic end_group();
    while (queued_vinp.size() > 0) @(posedge clk);
    repeat (2) @(posedge clk);
    #1;
    $display("%s: %0d conversions checked, %0d failed, %0d at a step boundary, %0d racing the capture edge",
             group_names[current_group], group_conversions[current_group],
             group_failures[current_group], group_boundaries[current_group],
             group_edge_races[current_group]);
  endtask

  // Directed inputs
  task automatic run_directed(input string corner);
    begin_group({corner, " directed"});
    push_input(0.25, 0.25, "zero");
    push_input(0.15, 0.15, "zero at 0.15 V");
    push_input(0.35, 0.35, "zero at 0.35 V");
    for (int step = -32; step <= 32; step++)
      push_differential(0.5 * step, $sformatf("small %.1f mV", 0.5 * step));
    push_input(0.35, 0.15, "full scale positive");
    push_input(0.15, 0.35, "full scale negative");
    for (int millivolt = 680; millivolt <= 740; millivolt++) begin
      push_input(1.0e-3 * millivolt, 0.13, "beyond full scale positive");
      push_input(0.13, 1.0e-3 * millivolt, "beyond full scale negative");
    end
    push_input(0.80, 0.25, "late core p");
    push_input(0.86, 0.25, "late core p");
    push_input(0.25, 0.80, "late core n");
    push_input(0.25, 0.86, "late core n");
    push_input(1.10, 0.25, "core p above reach");
    push_input(0.25, 1.10, "core n above reach");
    push_input(1.10, 1.10, "both cores above reach");
    end_group();
  endtask

  // Inputs that jump between conversions
  real moving_mv[16] = '{200.0, -200.0, 1.0, -1.0, 240.0, 0.0, -240.0, 120.0,
                         -3.0, 60.0, -0.5, 200.0, 7.0, -150.0, 0.2, -200.0};

  task automatic run_moving(input string corner);
    begin_group({corner, " moving"});
    for (int round = 0; round < 3; round++)
      foreach (moving_mv[i])
        push_differential(moving_mv[i] * (round == 1 ? -1.0 : 1.0), "jump");
    push_input(1.10, 0.25, "jump from above reach");
    push_input(0.25, 0.25, "jump to zero");
    push_input(0.70, 0.13, "jump beyond full scale");
    push_input(0.13, 0.13, "jump to zero");
    push_input(0.25, 1.10, "jump from above reach");
    push_input(0.35, 0.15, "jump to full scale");
    push_input(0.86, 0.25, "jump to a late core");
    push_input(0.15, 0.35, "jump to full scale");
    end_group();
  endtask

  // Seeded random inputs over and a little beyond the range
  int input_seed = InputSeed;

  task automatic run_random(input string corner);
    real difference_mv;
    real common_mv;
    begin_group({corner, " random"});
    for (int k = 0; k < RandomConversions; k++) begin
      difference_mv = 1.0e-3 * $dist_uniform(input_seed, -1000 * RandomSpanMv, 1000 * RandomSpanMv);
      common_mv     = 1.0e-3 * $dist_uniform(input_seed, -1000 * RandomCommonMv, 1000 * RandomCommonMv);
      push_input(CommonMode + 1.0e-3 * (common_mv + 0.5 * difference_mv),
                 CommonMode + 1.0e-3 * (common_mv - 0.5 * difference_mv), "random");
    end
    end_group();
  endtask

  // Reset at chosen instants
  localparam int BeforeRise = 0;
  localparam int AfterRise  = 1;
  localparam int BeforeFall = 2;
  localparam int AfterFall  = 3;
  localparam int MidRing    = 4;

  string instant_names[5] = '{"1 ps before a rising edge", "1 ps after a rising edge",
                              "1 ps before a falling edge", "1 ps after a falling edge",
                              "mid-conversion"};

  task automatic go_to(input int instant);
    case (instant)
      BeforeRise: begin @(negedge clk); #(Period / 2 - 1.0); end
      AfterRise:  begin @(posedge clk); #1.0; end
      BeforeFall: begin @(posedge clk); #(Period / 2 - 1.0); end
      AfterFall:  begin @(negedge clk); #1.0; end
      default:    begin @(posedge clk); #(MidRingPs); end
    endcase
  endtask

  task automatic reset_case(input int assert_at, input int release_at, input int held_edges,
                            input real difference_mv);
    push_differential(difference_mv, $sformatf("reset asserted %s, released %s after %0d edges",
                                               instant_names[assert_at], instant_names[release_at],
                                               held_edges));
    while (queued_vinp.size() > 0) @(posedge clk);
    @(posedge clk);
    go_to(assert_at);

    // Make sure the ring really runs where the case says so
    if (assert_at == MidRing) begin
      if (dut.analog.ring_steps > 0 &&
          (dut.analog.window_close < 0.0 || $realtime < dut.analog.window_close))
        covered_mid_ring_resets++;
      else
        fail(current_group, $sformatf("ring not running at %.3f ps for a mid-conversion reset",
                                      $realtime));
    end

    rst_n = 1'b0;
    #(EdgeGuardPs);
    if (unknown_sample() || !(ring_rst === 1'b1 && code === 8'h00 && over === 1'b0 && valid === 1'b0))
      fail(current_group, $sformatf("reset at %.3f ps: ring_rst %b code %b over %b valid %b",
                                    $realtime, ring_rst, code, over, valid));
    repeat (held_edges) @(posedge clk);
    go_to(release_at);
    rst_n = 1'b1;

    // Wait for the first two whole conversions to be checked
    repeat (5) @(posedge clk);
    #1;
  endtask

  task automatic run_resets(input string corner);
    int cases = 0;
    begin_group({corner, " reset"});
    for (int held = 0; held <= 1; held++)
      for (int assert_at = BeforeRise; assert_at <= MidRing; assert_at++)
        for (int release_at = BeforeRise; release_at <= MidRing; release_at++) begin
          reset_case(assert_at, release_at, held, (cases % 2) ? -ResetInputMv : ResetInputMv);
          cases++;
        end
    end_group();
    $display("%s: %0d reset cases", group_names[current_group], cases);
  endtask

  string list;
  string files[$];

  // Split the comma-separated list of parameter files
  task automatic read_file_list();
    int start;
    start = 0;
    for (int i = 0; i <= list.len(); i++)
      if (i == list.len() || list.substr(i, i) == ",") begin
        if (i > start) files.push_back(list.substr(start, i - 1));
        start = i + 1;
      end
  endtask

  function automatic string base_name(input string path);
    int start;
    int stop;
    start = 0;
    stop  = path.len();
    for (int i = 0; i < path.len(); i++) begin
      if (path.substr(i, i) == "/") start = i + 1;
      if (path.substr(i, i) == ".") stop = i;
    end
    if (stop <= start) stop = path.len();
    return path.substr(start, stop - 1);
  endfunction

  task automatic require(input int count, input string what);
    $display("coverage: %0d conversions with %s", count, what);
    if (count == 0) fail(0, $sformatf("no conversion with %s", what));
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", list)) $fatal(1, "bench: +parameters= is missing");
    read_file_list();
    if (files.size() == 0) $fatal(1, "bench: +parameters= names no file");

    begin_group("start-up");
    dut.analog.seed        = NoiseSeed;
    dut.analog.zero_phases = ZeroPhases;
    dut.analog.load(files[0]);

    // Reset before the first edge
    #1;
    rst_n = 1'b0;
    #(EdgeGuardPs);
    reset_applied = 1;
    repeat (2) @(posedge clk);
    #(Period * 0.3);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    end_group();

    foreach (files[f]) begin
      if (f > 0) begin
        @(negedge clk);
        #(Period / 10);
        dut.analog.load(files[f]);
      end
      $display("bench: parameters from %s", files[f]);
      run_directed(base_name(files[f]));
      run_moving(base_name(files[f]));
      run_random(base_name(files[f]));
      run_resets(base_name(files[f]));
    end

    require(covered_over_range, "a magnitude above 127");
    require(covered_full_127, "a magnitude of exactly 127");
    require(covered_late_done, "done after capture");
    require(covered_silent_p, "core p silent");
    require(covered_silent_n, "core n silent");
    require(covered_clamped, "a count below the zero phases");
    require(covered_ties, "both cores firing together");
    require(covered_counter_runts, "a runt on a lap counter's stage");
    require(covered_mid_ring_resets, "reset while the ring runs");

    $display("bench: %0d failures, %0d unknown output samples", failures, unknown_outputs);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
