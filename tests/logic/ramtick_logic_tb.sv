// Ramtick logic testbench

`timescale 1ps/1ps

module ramtick_logic_tb;

  localparam int ClockPeriod = 10000;
  localparam int RuntWidth   = 6;

  // done follows the freeze by at least 189 ps with fast transistors and
  // 426 ps with slow ones, and the bench's fast and slow rings use the same
  // least delays.
  localparam int DoneDelayFast = 189;
  localparam int DoneDelaySlow = 426;
  localparam int SlowStep      = 40;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] tap;
  logic        sign;
  logic        done;
  logic        ring_rst;
  logic [7:0]  code;
  logic        over;
  logic        valid;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  ramtick_logic dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .tap      (tap),
    .sign     (sign),
    .done     (done),
    .ring_rst (ring_rst),
    .code     (code),
    .over     (over),
    .valid    (valid)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // Build the tap pattern after a number of ring steps
  function automatic logic [15:0] ring_pattern(input int steps);
    int n;
    logic [7:0] low;
    n = steps % 16;
    for (int k = 0; k < 8; k++)
      low[k] = (n <= 8) ? (k < n) : !(k < n - 8);
    return {~low, low};
  endfunction

  // Model the ring and the held core flags
  // The window stays open for T0 after the second core edge, so the ring runs
  // ZeroPhases more steps than the magnitude the logic reports.
  localparam int ZeroPhases = 4;

  int ring_steps = 0;
  bit tap4_stuck = 0;

  always @(ring_rst, rst_n)
    if (ring_rst || !rst_n) begin
      ring_steps = 0;
      tap  = ring_pattern(0);
      sign = 1'b0;
      done = 1'b0;
    end

  function automatic int done_delay(input int step_ps);
    return (step_ps < SlowStep) ? DoneDelayFast : DoneDelaySlow;
  endfunction

  task automatic raise_done(input int step_ps);
    #(done_delay(step_ps));
    if (!ring_rst) done = 1'b1;
  endtask

  task automatic step_ring(input int step_ps);
    #(step_ps);
    if (!ring_rst) begin
      ring_steps++;
      tap = ring_pattern(ring_steps);
      if (tap4_stuck) begin
        tap[4]  = 1'b1;
        tap[12] = 1'b0;
      end
    end
  endtask

  // Pulse one stage towards a neighbouring state and back
  // A stage caught mid-swing when the window closes can clock a lap counter
  // and still settle to its old level, and this runt reproduces that.
  task automatic runt(input int stage, input int toward_steps);
    logic [15:0] settled;
    logic [15:0] toward;
    settled = tap;
    toward  = ring_pattern(toward_steps);
    tap[stage]     = toward[stage];
    tap[stage + 8] = toward[stage + 8];
    #(RuntWidth);
    tap = settled;
  endtask

  // Queue the expected result of each conversion
  int         expected_steps[$];
  int         expected_step_ps[$];
  logic [7:0] expected_codes[$];
  logic       expected_over[$];
  string      expected_notes[$];
  bit         check_enabled = 0;

  task automatic expect_result(input int steps, input int step_ps, input logic [7:0] code_value,
                               input logic over_value, input string note);
    expected_steps.push_back(steps);
    expected_step_ps.push_back(step_ps);
    expected_codes.push_back(code_value);
    expected_over.push_back(over_value);
    expected_notes.push_back(note);
  endtask

  function automatic logic [7:0] expected_code(input int steps, input bit negative,
                                               input bit over_range);
    logic [7:0] magnitude;
    if (over_range)
      return negative ? 8'h80 : 8'h7f;
    magnitude = 8'(steps);
    return negative ? ~magnitude : magnitude;
  endfunction

  // Take what the offset leaves of a raw count, clamped at zero
  function automatic int offset_removed(input int raw_steps);
    return (raw_steps > ZeroPhases) ? raw_steps - ZeroPhases : 0;
  endfunction

  // Run one conversion from the next rising edge
  // The ring runs raw_steps in all, of which ZeroPhases belong to T0.
  // runt_mode 1 disturbs the stage that switches next, 2 the one that just switched.
  task automatic convert_raw(input int raw_steps, input int step_ps, input bit negative,
                             input bit fires, input int runt_mode, input int open_ps,
                             input string note);
    int  steps;
    bit  over_range;

    @(posedge clk);
    #(open_ps);
    sign = negative;
    if (fires) begin
      repeat (raw_steps) step_ring(step_ps);
      if (runt_mode == 1)
        runt(ring_steps % 8, ring_steps + 1);
      else if (runt_mode == 2 && ring_steps > 0)
        runt((ring_steps - 1) % 8, ring_steps - 1);
      raise_done(step_ps);
    end

    steps      = offset_removed(raw_steps);
    over_range = !fires || steps > 127;
    expect_result(steps, step_ps, expected_code(steps, negative, over_range), over_range, note);

    // Keep a ring with one core silent running through capture
    if (!fires)
      while (!ring_rst) step_ring(step_ps);
  endtask

  task automatic convert(input int steps, input int step_ps, input bit negative,
                         input bit fires, input int runt_mode, input int open_ps,
                         input string note);
    convert_raw(steps + ZeroPhases, step_ps, negative, fires, runt_mode, open_ps, note);
  endtask

  // Run one conversion whose tap 4 is already high at the start
  // The lap counter on tap 4 then misses its first rise, the lap count taken
  // from it is negative, and the logic must flag the reading instead of
  // clamping it to zero.
  task automatic convert_missed_lap(input int raw_steps, input int step_ps, input bit negative,
                                    input string note);
    @(negedge clk);
    #500;
    tap[4]     = 1'b1;
    tap[12]    = 1'b0;
    tap4_stuck = 1'b1;
    @(posedge clk);
    #750;
    sign = negative;
    repeat (raw_steps) step_ring(step_ps);
    tap4_stuck = 1'b0;
    raise_done(step_ps);
    expect_result(raw_steps, step_ps, expected_code(raw_steps, negative, 1'b1), 1'b1, note);
  endtask

  // Freeze the ring in range but let done rise only after capture
  // ring_rst pulls done down again, and the done-clocked flops then capture
  // a ring in reset. The sample of done on the falling edge must flag it.
  task automatic convert_late_done(input int steps, input int step_ps, input bit negative,
                                   input int late_ps, input string note);
    @(posedge clk);
    #750;
    sign = negative;
    repeat (steps + ZeroPhases) step_ring(step_ps);
    @(negedge clk);
    #(late_ps);
    done = 1'b1;
    #(RuntWidth);
    done = 1'b0;
    expect_result(steps, step_ps, expected_code(steps, negative, 1'b1), 1'b1, note);
  endtask

  // Check each result one clock after capture
  // Every clock edge with checking on must find the result of the conversion
  // before it in the queue.
  always @(posedge clk) begin
    int         steps;
    int         step_ps;
    logic [7:0] code_value;
    logic       over_value;
    string      note;
    #100;
    if (check_enabled && expected_codes.size() == 0) begin
      failed++;
      $display("FAIL no expected result at %0t ps: code %0d over %b valid %b", $time,
               $signed(code), over, valid);
    end else if (check_enabled) begin
      steps      = expected_steps.pop_front();
      step_ps    = expected_step_ps.pop_front();
      code_value = expected_codes.pop_front();
      over_value = expected_over.pop_front();
      note       = expected_notes.pop_front();
      if (code === code_value && over === over_value && valid === 1'b1) begin
        passed++;
      end else begin
        failed++;
        $display("FAIL %s: %0d steps of %0d ps, code %0d over %b valid %b, expected code %0d over %b",
                 note, steps, step_ps, $signed(code), over, valid, $signed(code_value),
                 over_value);
      end
    end
  end

  // Fail on any unknown output once reset has been applied
  // The outputs are gathered on a wire first because Icarus 13 reports
  // $isunknown of a concatenation with single-bit operands as unknown.
  wire [10:0] outputs = {ring_rst, code, over, valid};
  bit reset_applied = 0;

  always @(outputs)
    if (reset_applied && $isunknown(outputs)) begin
      failed++;
      unknown_outputs++;
      $display("FAIL unknown output at %0t ps: ring_rst %b code %b over %b valid %b",
               $time, ring_rst, code, over, valid);
    end

  task automatic expect_state(input string note, input logic ring_rst_value,
                              input logic valid_value);
    if (!$isunknown(outputs) && ring_rst === ring_rst_value &&
        valid === valid_value) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t ps: ring_rst %b code %b over %b valid %b", note, $time,
               ring_rst, code, over, valid);
    end
  endtask

  task automatic expect_reset_values(input string note);
    if (ring_rst === 1'b1 && code === 8'h00 && over === 1'b0 && valid === 1'b0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t ps: ring_rst %b code %b over %b valid %b", note, $time,
               ring_rst, code, over, valid);
    end
  endtask

  // Fail on expectations that no clock edge checked
  task automatic check_all_used(input string note);
    if (expected_codes.size() == 0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: %0d expected results never checked, first %s", note,
               expected_codes.size(), expected_notes[0]);
    end
  endtask

  // Raw counts in the first lap whose laps come from the counter on tap 4
  int missed_phases[4] = '{7, 8, 9, 10};

  initial begin
    // Apply reset from time zero
    rst_n = 1'b0;
    #1;
    reset_applied = 1;
    expect_reset_values("outputs in reset");
    #(ClockPeriod * 2);
    expect_reset_values("outputs in reset after clocks");

    // Release reset while the clock is high
    @(posedge clk);
    #2000;
    rst_n = 1'b1;
    #1000;
    expect_state("after release", 1'b1, 1'b0);

    // Hold the ring through the two synchronizer edges
    repeat (2) begin
      @(posedge clk);
      #100;
      expect_state("synchronizing release", 1'b1, 1'b0);
    end
    @(posedge clk);
    #100;
    expect_state("first start", 1'b0, 1'b0);
    @(negedge clk);
    #100;
    expect_state("first capture", 1'b1, 1'b0);
    @(posedge clk);
    #100;
    expect_state("first result", 1'b0, 1'b1);
    $display("reset tests done");

    // Expect the conversion that runs now, in which the ring stays still
    #100;
    expect_result(0, 0, 8'h7f, 1'b1, "still ring after release");
    check_enabled = 1;

    // Sweep every step count at the fastest and slowest ring
    // 6-bit lap counters hold 11 rises. The fast sweep stops short of that,
    // well beyond the 9.2 laps that the ring can run before capture.
    for (int steps = 0; steps <= 168; steps++) begin
      convert(steps, 18, 1'b0, 1'b1, 0, 750, "fast positive");
      convert(steps, 18, 1'b1, 1'b1, 0, 750, "fast negative");
    end
    $display("fast sweep done");

    for (int steps = 0; steps <= 64; steps++) begin
      convert(steps, 62, 1'b0, 1'b1, 0, 300, "slow positive");
      convert(steps, 62, 1'b1, 1'b1, 0, 300, "slow negative");
    end
    $display("slow sweep done");

    // Disturb the stage at the wavefront
    for (int steps = 0; steps <= 140; steps++) begin
      convert(steps, 18, steps % 2, 1'b1, 1, 750, "fast runt ahead");
      convert(steps, 18, (steps + 1) % 2, 1'b1, 2, 750, "fast runt behind");
    end
    for (int steps = 0; steps <= 64; steps++) begin
      convert(steps, 62, steps % 2, 1'b1, 1, 300, "slow runt ahead");
      convert(steps, 62, (steps + 1) % 2, 1'b1, 2, 300, "slow runt behind");
    end
    $display("runt sweep done");

    // Open the window late in the clock-high phase
    for (int steps = 0; steps <= 24; steps++)
      convert(steps, 62, steps % 2, 1'b1, 0, 2600, "late window");

    // Raise done just before capture, then just after it
    convert(24, 62, 1'b0, 1'b1, 0, 2836, "done 2 ps before capture");
    convert_late_done(24, 62, 1'b1, 1, "done 1 ps after capture");
    convert_late_done(96, 18, 1'b0, 5, "done 5 ps after capture");
    convert(24, 18, 1'b1, 1'b1, 0, 750, "after late done");

    // Read every raw count that the offset takes to zero or below
    for (int raw_steps = 0; raw_steps <= ZeroPhases + 1; raw_steps++) begin
      convert_raw(raw_steps, 18, 1'b0, 1'b1, 0, 750, "fast clamp positive");
      convert_raw(raw_steps, 18, 1'b1, 1'b1, 0, 750, "fast clamp negative");
      convert_raw(raw_steps, 62, 1'b0, 1'b1, 0, 750, "slow clamp positive");
      convert_raw(raw_steps, 62, 1'b1, 1'b1, 0, 750, "slow clamp negative");
    end
    $display("clamp tests done");

    // Miss the first lap on tap 4 where the decoder takes laps from it
    foreach (missed_phases[i]) begin
      convert_missed_lap(missed_phases[i], 18, 1'b0, "missed lap positive");
      convert_missed_lap(missed_phases[i], 62, 1'b1, "missed lap negative");
    end
    convert(3, 62, 1'b0, 1'b1, 0, 750, "after missed lap");
    $display("missed lap tests done");

    // Leave one core silent
    convert(0, 18, 1'b0, 1'b0, 0, 750, "fast silent positive");
    convert(0, 18, 1'b1, 1'b0, 0, 750, "fast silent negative");
    convert(0, 62, 1'b0, 1'b0, 0, 750, "slow silent positive");
    convert(0, 62, 1'b1, 1'b0, 0, 750, "slow silent negative");
    convert(0, 62, 1'b1, 1'b0, 0, 4800, "late silent negative");
    @(posedge clk);
    expect_result(0, 0, 8'h7f, 1'b1, "no core fired");
    convert(5, 62, 1'b0, 1'b1, 0, 750, "after silent core");
    $display("over-range tests done");

    // Reset in the middle of conversions
    @(posedge clk);
    @(posedge clk);
    check_enabled = 0;
    check_all_used("before mid-run reset");
    #1500;
    rst_n = 1'b0;
    #1;
    expect_reset_values("mid-run reset");
    #(ClockPeriod + 3000);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #100;
    expect_state("start after mid-run reset", 1'b0, 1'b0);
    #50;
    check_enabled = 1;
    #950;
    sign = 1'b1;
    repeat (37 + ZeroPhases) step_ring(18);
    raise_done(18);
    expect_result(37, 18, ~8'd37, 1'b0, "first after mid-run reset");
    convert(19, 62, 1'b0, 1'b1, 0, 750, "second after mid-run reset");
    @(posedge clk);
    #200;
    check_enabled = 0;
    check_all_used("at the end");
    $display("mid-run reset tests done");

    $display("%0d unknown outputs after reset", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
