// Ramtick conversion logic

`timescale 1ps/1ps

module ramtick_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] tap,
  input  logic        sign,
  input  logic        done,
  output logic        ring_rst,
  output logic [7:0]  code,
  output logic        over,
  output logic        valid
);

  // The ring runs at most about 9.2 laps before the falling edge at the
  // fastest corner, and 6 bits count 12.
  localparam int LapBits = 6;

  // Whole phases of T0, the time the window stays open after the second core
  // edge. It is removed from every reading, and what it takes below zero is
  // read as zero, so codes 0 and -1 lie either side of zero.
  localparam int ZeroPhases = 4;

  // Release reset on a rising edge
  // rst_n clears every flop at once, but its release passes two flops on clk,
  // so that no flop leaves reset inside its recovery window and the toggles and
  // the start flag all leave it on the same edge.
  logic reset_meta_n;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta_n} <= 2'b00;
    else        {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

  // Hold the ring in reset between capture and the next start
  // ring_rst is the XOR of a falling-edge flop and a rising-edge flop. It
  // rises one clock-to-output after capture, and because only one of the two
  // flops changes at a time the XOR cannot glitch while it clears the counters.
  // Reset can change both at once, so reset also drives ring_rst high directly.
  logic capture_toggle;
  logic start_toggle;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) capture_toggle <= 1'b1;
    else          capture_toggle <= ~start_toggle;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_toggle <= 1'b0;
    else          start_toggle <= capture_toggle;

  assign ring_rst = !reset_n || (capture_toggle ^ start_toggle);

  // Count laps on two stages half a lap apart
  logic [LapBits-1:0] laps_tap0;
  logic [LapBits-1:0] laps_tap4;

  always_ff @(posedge tap[0] or posedge ring_rst)
    if (ring_rst) laps_tap0 <= '0;
    else          laps_tap0 <= {laps_tap0[LapBits-2:0], ~laps_tap0[LapBits-1]};

  always_ff @(posedge tap[4] or posedge ring_rst)
    if (ring_rst) laps_tap4 <= '0;
    else          laps_tap4 <= {laps_tap4[LapBits-2:0], ~laps_tap4[LapBits-1]};

  // Capture the frozen ring when done rises
  // done rises only after the ring has frozen, so these flops never see a
  // moving tap or counter, whatever the latency of the clk tree. Only
  // tap[7:0] is read, because each stage drives tap[k] and tap[k+8] as a
  // complementary pair.
  logic [7:0]         tap_q;
  logic [LapBits-1:0] laps_tap0_q;
  logic [LapBits-1:0] laps_tap4_q;

  always_ff @(posedge done or negedge reset_n)
    if (!reset_n) begin
      tap_q       <= '0;
      laps_tap0_q <= '0;
      laps_tap4_q <= '0;
    end else begin
      tap_q       <= tap[7:0];
      laps_tap0_q <= laps_tap0;
      laps_tap4_q <= laps_tap4;
    end

  // Sample the flags on the falling edge
  // A done that comes after this sample is read as out of range, whatever
  // the done-clocked flops hold.
  logic sign_q;
  logic done_q;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sign_q <= 1'b0;
      done_q <= 1'b0;
    end else begin
      sign_q <= sign;
      done_q <= done;
    end

  // Mark the first whole conversion after reset
  logic started;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) started <= 1'b0;
    else          started <= 1'b1;

  // Decode Johnson and thermometer states
  function automatic logic [4:0] johnson_count(input logic [LapBits-1:0] state);
    logic [4:0] ones;
    ones = '0;
    for (int i = 0; i < LapBits; i++)
      ones = ones + 5'(state[i]);
    johnson_count = state[LapBits-1] ? 5'(2 * LapBits) - ones : ones;
  endfunction

  function automatic logic [3:0] ring_phase(input logic [7:0] taps);
    logic [3:0] ones;
    ones = '0;
    for (int k = 0; k < 8; k++)
      ones = ones + 4'(taps[k]);
    ring_phase = taps[7] ? 4'd0 - ones : ones;
  endfunction

  logic [3:0] phase;
  logic [4:0] rises_tap0;
  logic [4:0] rises_tap4;

  assign phase      = ring_phase(tap_q);
  assign rises_tap0 = johnson_count(laps_tap0_q);
  assign rises_tap4 = johnson_count(laps_tap4_q);

  // Take laps from the counter away from the wavefront
  logic       use_tap0;
  logic [5:0] laps;
  logic [8:0] count;
  logic [8:0] magnitude;
  logic       out_of_range;

  assign use_tap0 = (phase[2:0] >= 3'd3) && (phase[2:0] <= 3'd6);
  assign laps     = use_tap0 ? {1'b0, rises_tap0} - 6'(phase >= 4'd1)
                             : {1'b0, rises_tap4} - 6'(phase >= 4'd5);

  // Remove the zero offset and clamp at zero
  // The lap count is checked for a negative value before the offset is
  // removed, because a negative count only arises when a counter missed an
  // edge, and such a reading must not be clamped to a plausible zero.
  assign count        = {laps[4:0], phase};
  assign magnitude    = (count > 9'(ZeroPhases)) ? count - 9'(ZeroPhases) : 9'd0;
  assign out_of_range = !done_q || laps[5] || (magnitude > 9'd127);

  // Register the code
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code  <= '0;
      over  <= 1'b0;
      valid <= 1'b0;
    end else begin
      if (out_of_range)
        code <= sign_q ? 8'h80 : 8'h7f;
      else
        code <= sign_q ? ~magnitude[7:0] : magnitude[7:0];
      over  <= out_of_range;
      valid <= started;
    end

endmodule
