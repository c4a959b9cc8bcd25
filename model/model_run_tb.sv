// Ramtick model conversion run

`timescale 1ps/1fs

module model_run_tb;

  localparam real Period = 10000.0;
  localparam real CommonMode = 0.25;
  localparam real InputStep = 5.0;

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

  // Settings from the command line
  string parameters;
  string records;
  string shape;
  int    conversions;
  int    cycles = 0;
  real   amplitude_mv = 200.0;
  int    record_file;
  int    settling = 4;
  real   record_start = 1.0e9;

  always #(Period / 2) clk = ~clk;

  // Differential input against time
  // A sine of cycles periods over the record (coherent when cycles and
  // conversions share no factor), or a ramp from -amplitude to +amplitude.
  function automatic real differential_mv(input real time_ps);
    real t;
    t = time_ps - record_start;
    if (shape == "sine")
      return amplitude_mv * $sin(2.0 * 3.14159265358979 * cycles * t / (conversions * Period));
    if (t < 0.0) return -amplitude_mv;
    if (t > (conversions - 1) * Period) return amplitude_mv;
    return -amplitude_mv + 2.0 * amplitude_mv * t / ((conversions - 1) * Period);
  endfunction

  // Update the inputs half a step off the model's solver grid
  // The model then always reads inputs half a step old, the same delay on both
  // cores, and never in the same time slot as the update.
  initial begin
    #(InputStep / 2);
    forever begin
      vinp = CommonMode + 0.5e-3 * differential_mv($realtime);
      vinn = CommonMode - 0.5e-3 * differential_mv($realtime);
      #(InputStep);
    end
  end

  // Record each conversion with the input at its rising edge
  real sampled_mv;
  int  recorded = 0;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "run: +parameters= is missing");
    if (!$value$plusargs("records=%s", records)) $fatal(1, "run: +records= is missing");
    if (!$value$plusargs("shape=%s", shape)) $fatal(1, "run: +shape= is missing");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "run: +conversions= is missing");
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude_mv=%f", amplitude_mv));
    void'($value$plusargs("seed=%d", dut.analog.seed));
    void'($value$plusargs("zero_phases=%d", dut.analog.zero_phases));
    if (shape != "sine" && shape != "ramp") $fatal(1, "run: unknown shape %s", shape);
    if (shape == "sine" && cycles <= 0) $fatal(1, "run: a sine needs +cycles=");

    dut.analog.load(parameters);
    record_file = $fopen(records, "w");
    if (record_file == 0) $fatal(1, "run: cannot write %s", records);
    $fdisplay(record_file, "# input_mv code over valid");
    $display("run: %0d conversions of a %s, %.1f mV amplitude", conversions, shape, amplitude_mv);

    // Pulse reset between edges, then skip the settling conversions
    #1;
    rst_n = 1'b0;
    #(Period * 0.2);
    rst_n = 1'b1;
    repeat (settling) @(posedge clk);
    record_start = $realtime;

    // Read each code on the edge after the conversion's capture
    for (int k = 0; k < conversions; k++) begin
      sampled_mv = differential_mv($realtime);
      @(posedge clk);
      #1;
      $fdisplay(record_file, "%.6f %0d %0d %0d", sampled_mv, $signed(code), over, valid);
      recorded++;
    end
    $fclose(record_file);
    $display("run: %0d conversions written to %s", recorded, records);
    $finish(0);
  end

endmodule
