// Lock window monitor
`timescale 1ns / 1ps

module laoclockgen_lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic lockwin,
  output logic quiet,
  output logic slipping
);

  // lockwin is sampled once a logic cycle, which is every other reference cycle, so
  // 128 samples span 256 reference cycles and 32 samples span 64.
  localparam int QUIET_SAMPLES = 128;
  localparam int HIT_SPAN = 32;
  localparam int HIT_LIMIT = 4;

  logic [7:0]          quiet_count;
  logic [HIT_SPAN-1:0] history;
  logic [5:0]          hit_count;

  // Count quiet samples and hits in a sliding span
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      quiet_count <= 8'd0;
      history     <= '0;
      hit_count   <= 6'd0;
    end else if (clear) begin
      quiet_count <= 8'd0;
      history     <= '0;
      hit_count   <= 6'd0;
    end else begin
      history   <= {history[HIT_SPAN-2:0], lockwin};
      hit_count <= hit_count + {5'd0, lockwin} - {5'd0, history[HIT_SPAN-1]};
      if (lockwin)
        quiet_count <= 8'd0;
      else if (!quiet)
        quiet_count <= quiet_count + 8'd1;
    end

  assign quiet    = quiet_count == 8'(QUIET_SAMPLES);
  assign slipping = hit_count >= 6'(HIT_LIMIT);

endmodule
