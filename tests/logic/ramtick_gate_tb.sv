// Ramtick logic conversion run for gate-level comparison and power

`timescale 1ps/1fs

module ramtick_gate_tb;

  localparam real Period = 10000.0;
  localparam real CommonMode = 0.25;
  localparam real InputStep = 5.0;
  localparam int  Settling = 4;

  // Beyond the ramp's reach, as the model bench's "core p above reach"
  localparam real BeyondVolts = 1.10;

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

  // Settings from the command line
  string parameters;
  string records;
  string shape;
  string vcd;
  string rates;
  int    conversions;
  int    cycles = 0;
  real   amplitude_mv = 200.0;
  int    record_file;
  int    rate_file;
  real   record_start = 1.0e12;

  // Drive the inputs half a step off the model's solver grid
  function automatic real differential_mv(input real time_ps);
    return amplitude_mv * $sin(2.0 * 3.14159265358979 * cycles * (time_ps - record_start) /
                               (conversions * Period));
  endfunction

  initial begin
    #(InputStep / 2);
    forever begin
      if (shape == "sine") begin
        vinp = CommonMode + 0.5e-3 * differential_mv($realtime);
        vinn = CommonMode - 0.5e-3 * differential_mv($realtime);
      end else if (shape == "beyond") begin
        vinp = BeyondVolts;
        vinn = CommonMode;
      end
      #(InputStep);
    end
  end

  // Count the clock edges of the record for the power figures
  bit recording = 0;
  int clk_rises = 0;
  int done_rises = 0;
  int tap0_rises = 0;
  int tap4_rises = 0;

  always @(posedge clk)      if (recording) clk_rises++;
  always @(posedge dut.done)   if (recording) done_rises++;
  always @(posedge dut.tap[0]) if (recording) tap0_rises++;
  always @(posedge dut.tap[4]) if (recording) tap4_rises++;

  // Fail on any unknown output once reset has been applied
  wire [10:0] outputs = {dut.ring_rst, code, over, valid};
  bit reset_applied = 0;
  int unknown_outputs = 0;

  always @(outputs)
    if (reset_applied && $isunknown(outputs)) unknown_outputs++;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "gate run: +parameters= is missing");
    if (!$value$plusargs("records=%s", records)) $fatal(1, "gate run: +records= is missing");
    if (!$value$plusargs("shape=%s", shape)) $fatal(1, "gate run: +shape= is missing");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "gate run: +conversions= is missing");
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude_mv=%f", amplitude_mv));
    if (shape != "zero" && shape != "sine" && shape != "beyond")
      $fatal(1, "gate run: unknown shape %s", shape);
    if (shape == "sine" && cycles <= 0) $fatal(1, "gate run: a sine needs +cycles=");

    dut.analog.load(parameters);
    record_file = $fopen(records, "w");
    if (record_file == 0) $fatal(1, "gate run: cannot write %s", records);
    $fdisplay(record_file, "# conversion code over valid");
    $display("gate run: %0d conversions, input %s", conversions, shape);

    // Pulse reset between edges, then skip the settling conversions
    #1;
    rst_n = 1'b0;
    #1;
    reset_applied = 1;
    #(Period * 0.2);
    rst_n = 1'b1;
    repeat (Settling) @(posedge clk);
    record_start = $realtime;

    // Dump the logic over the record only
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut.logic_core);
    end
    recording = 1;

    // Read each code on the edge after the conversion's capture
    for (int k = 0; k < conversions; k++) begin
      @(posedge clk);
      #1;
      $fdisplay(record_file, "%0d %0d %0d %0d", k, $signed(code), over, valid);
    end
    recording = 0;
    $fclose(record_file);

    if ($value$plusargs("rates=%s", rates)) begin
      rate_file = $fopen(rates, "w");
      if (rate_file == 0) $fatal(1, "gate run: cannot write %s", rates);
      $fdisplay(rate_file, "record_ps %.1f", $realtime - record_start);
      $fdisplay(rate_file, "clk_rises %0d", clk_rises);
      $fdisplay(rate_file, "done_rises %0d", done_rises);
      $fdisplay(rate_file, "tap0_rises %0d", tap0_rises);
      $fdisplay(rate_file, "tap4_rises %0d", tap4_rises);
      $fclose(rate_file);
    end
    $display("gate run: %0d conversions written to %s, %0d unknown outputs", conversions, records,
             unknown_outputs);
    if (unknown_outputs != 0) $fatal(1, "gate run: %0d unknown outputs", unknown_outputs);
    $finish(0);
  end

endmodule
