// This is a deliberate test bug for the count fan-in check of tests/test_rtl.py, never a design
// change. It replaces rtl/laoclockgen_count_hold.sv, so the moving count of the divhalf domain
// reaches the sequencer's flip-flops without the holding register.
`timescale 1ns / 1ps

module laoclockgen_count_hold (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [12:0] count,
  output logic [12:0] held
);

  logic unused;

  assign unused = &{1'b0, clk, rst_n, load};
  assign held   = count;

endmodule
