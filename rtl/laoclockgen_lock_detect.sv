// Lock window monitor
`timescale 1ns / 1ps

module laoclockgen_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic [1:0] lockwin,
  output logic       quiet,
  output logic       slipping
);

  // lockwin carries one sample of each of the two reference cycles in a logic cycle, so 128
  // logic cycles span 256 reference cycles and a span of 64 samples is 64 reference cycles.
  localparam int QUIET_CYCLES = 128;
  localparam int HIT_SPAN = 64;
  localparam int HIT_LIMIT = 4;

  logic [7:0]          quiet_count;
  logic [HIT_SPAN-1:0] history;
  logic [6:0]          hit_count;
  logic [6:0]          hits_in;
  logic [6:0]          hits_out;

  assign hits_in  = {6'd0, lockwin[1]} + {6'd0, lockwin[0]};
  assign hits_out = {6'd0, history[HIT_SPAN-1]} + {6'd0, history[HIT_SPAN-2]};

  // Count quiet cycles and hits in a sliding span
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      quiet_count <= 8'd0;
      history     <= '0;
      hit_count   <= 7'd0;
    end else if (clear) begin
      quiet_count <= 8'd0;
      history     <= '0;
      hit_count   <= 7'd0;
    end else begin
      history   <= {history[HIT_SPAN-3:0], lockwin};
      hit_count <= hit_count + hits_in - hits_out;
      if (lockwin != 2'b00)
        quiet_count <= 8'd0;
      else if (!quiet)
        quiet_count <= quiet_count + 8'd1;
    end

  assign quiet    = quiet_count == 8'(QUIET_CYCLES);
  assign slipping = hit_count >= 7'(HIT_LIMIT);

endmodule
