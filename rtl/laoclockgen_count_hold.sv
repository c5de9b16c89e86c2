// Count holding register
`timescale 1ns / 1ps

module laoclockgen_count_hold (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [12:0] count,
  output logic [12:0] held
);

  // Load only while the count is static, so no other flip-flop of the logic sees it move
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      held <= 13'd0;
    else if (load)
      held <= count;

endmodule
