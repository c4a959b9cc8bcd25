// Ramtick real-number model

`timescale 1ps/1fs

module ramtick_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vinp,
  input  real        vinn,
  output logic [7:0] code,
  output logic       over,
  output logic       valid
);

  logic [15:0] tap;
  logic        sign;
  logic        done;
  logic        ring_rst;

  ramtick_analog analog (
    .clk      (clk),
    .ring_rst (ring_rst),
    .vinp     (vinp),
    .vinn     (vinn),
    .tap      (tap),
    .sign     (sign),
    .done     (done)
  );

  ramtick_logic logic_core (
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

endmodule
