// Trim code against the formula
`timescale 1ns / 1ps

module rtl_trim_tb;

  localparam real TRIM_K32 = 491.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [12:0] difference = 13'd0;
  logic        rate = 1'b0;
  logic        trim_long = 1'b0;
  logic        done;
  logic [3:0]  code;
  logic        clipped;
  int          failures = 0;
  int          cases = 0;

  laoclockgen_trim dut (.*);

  always #5 clk = ~clk;

  initial begin
    int clips;

    #12 rst_n = 1'b1;

    // Sweep every count that reaches a code or clips near the ends
    for (int setting = 0; setting < 4; setting++) begin
      clips = 0;
      {trim_long, rate} = setting[1:0];
      for (int count = 1; count <= 120; count++) begin
        real exact;
        int  rounded;
        int  expected;
        exact    = TRIM_K32 * (rate ? 31.0 : 32.0) / 32.0 * (trim_long ? 2.0 : 1.0) / count;
        rounded  = $rtoi(exact + 0.5);
        expected = rounded < 12 ? 0 : rounded > 27 ? 15 : rounded - 12;

        @(negedge clk);
        difference = 13'(count);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (done);
        @(negedge clk);
        cases++;
        if (clipped)
          clips++;
        if (code != 4'(expected) || clipped != (rounded < 12 || rounded > 27)) begin
          $display("trim: FAIL N %0d, window %0d, count %0d: code %0d clipped %b, expected %0d from %0.3f",
                   rate ? 31 : 32, trim_long ? 2048 : 1024, count, code, clipped, expected, exact);
          failures++;
        end
      end
      $display("trim: N %0d, window %0d checked, %0d counts clip", rate ? 31 : 32, trim_long ? 2048 : 1024, clips);
    end

    $display("trim: %0d cases", cases);
    $display("trim_failures = %0d", failures);
    $finish;
  end

endmodule
