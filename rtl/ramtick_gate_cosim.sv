// Ramtick routed logic for d_cosim

// Icarus takes the SDF's interconnect delays in the time unit of the root
// module, which this wrapper is under d_cosim, so the unit is the SDF's own.
`timescale 1ns/1ps

// Keep the ports of the RTL wrapper, one input vector and one output vector
// mapped by position, so that a deck can take either model.
module ramtick_gate_cosim (
  input  wire [19:0] analog_in,
  output wire [10:0] logic_out
);

  wire [7:0] code;
  wire       over;
  wire       valid;

  // Delay the taps that fan out from their port
  // The include holds one assignment for each tap bit, with the wire delay
  // that the SDF cannot carry for it (zero for the others).
  wire [15:0] tap_pin = analog_in[17:2];
  wire [15:0] tap_in;

`include "ramtick_port_delays.vh"

  ramtick_logic logic_core (
    .clk      (analog_in[19]),
    .rst_n    (analog_in[18]),
    .tap      (tap_in),
    .sign     (analog_in[1]),
    .done     (analog_in[0]),
    .ring_rst (logic_out[10]),
    .code     (code),
    .over     (over),
    .valid    (valid)
  );

  // Take the results through the user's flop on the rising edge
  // d_cosim hands ngspice one time of output changes per analog step, and the
  // routed result bits change a few picoseconds apart. A burst of them makes it
  // cut a step it has already accepted, and an output posted in a step that
  // ngspice then rejects is lost. Registered here, the results change at the
  // clock input, one rising edge later than at the logic's pins, while
  // ring_rst keeps its routed timing.
  logic [9:0] results_q;

  always @(posedge analog_in[19])
    results_q <= {code, over, valid};

  assign logic_out[9:0] = results_q;

  // Annotate the routed delays
  // Icarus only warns when $sdf_annotate cannot open its file and then runs
  // every cell at zero delay, which would pass for the RTL, so a missing file
  // stops the simulation instead.
  integer sdf_file;

  initial begin
    sdf_file = $fopen(`RAMTICK_SDF, "r");
    if (sdf_file == 0)
      $fatal(1, "ramtick_gate_cosim: cannot open %s", `RAMTICK_SDF);
    $fclose(sdf_file);
    $sdf_annotate(`RAMTICK_SDF, logic_core);
  end

endmodule

`ifdef RAMTICK_LATENCY_CHECK
`include "ramtick_gate_check.vh"

// Check the annotation on the clock tree
// The clock latency of the flop that samples done, from the clk port, must
// come out of the simulation as STA gave it when the SDF was written.
module ramtick_gate_latency_check;

  localparam real Period = 10.0;
  localparam real TolerancePs = 10.0;
  localparam int Edges = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  wire [10:0] logic_out;

  ramtick_gate_cosim dut (
    .analog_in ({clk, rst_n, 16'h0000, 1'b0, 1'b0}),
    .logic_out (logic_out)
  );

  always #(Period / 2) clk = ~clk;

  realtime edge_time;
  realtime latency;
  realtime worst;
  bit      seen;

  initial begin
    #(Period / 4) rst_n = 1'b1;
    worst = 0.0;
    for (int k = 0; k < Edges; k++) begin
      if (`RAMTICK_CLK_EDGE_RISE) @(posedge clk);
      else                        @(negedge clk);
      edge_time = $realtime;
      seen = 1'b0;
      fork
        begin
          @(`RAMTICK_DONE_CLOCK_PIN);
          seen = 1'b1;
        end
        #(Period / 4);
      join_any
      disable fork;
      if (!seen)
        $fatal(1, "latency check: %s did not change within %0.1f ns of the clk edge",
               `RAMTICK_DONE_CLOCK_NAME, Period / 4);
      latency = ($realtime - edge_time) * 1000.0;
      if (k == 0 || latency > worst) worst = latency;
    end

    $display("latency check: clk to %s %0.1f ps in simulation, %0.1f ps by STA",
             `RAMTICK_DONE_CLOCK_NAME, worst, `RAMTICK_DONE_LATENCY_PS);
    if (worst <= 0.0)
      $fatal(1, "latency check: no delay on the clock tree, the SDF did not take");
    if (worst - `RAMTICK_DONE_LATENCY_PS > TolerancePs || `RAMTICK_DONE_LATENCY_PS - worst > TolerancePs)
      $fatal(1, "latency check: simulation and STA differ by more than %0.0f ps", TolerancePs);
    $display("latency check: passed");
    $finish;
  end

endmodule
`endif
