// Divider frequency counter
`timescale 1ns / 1ps

module laoclockgen_freq_counter (
  input  logic        divhalf,
  input  logic        rst_n,
  input  logic        window,
  output logic [12:0] count
);

  logic rst_count_n;
  logic window_sync;
  logic window_last;

  laoclockgen_reset_sync u_reset (
    .clk        (divhalf),
    .rst_n      (rst_n),
    .rst_sync_n (rst_count_n)
  );

  laoclockgen_sync u_window (
    .clk   (divhalf),
    .rst_n (rst_count_n),
    .d     (window),
    .q     (window_sync)
  );

  // Restart at the first edge of a window, hold after it
  always_ff @(posedge divhalf or negedge rst_count_n)
    if (!rst_count_n) begin
      window_last <= 1'b0;
      count       <= 13'd0;
    end else begin
      window_last <= window_sync;
      if (window_sync)
        count <= (window_last ? count : 13'd0) + 13'd1;
    end

endmodule
