// Neighbour compare and reach check against counts worked by hand
`timescale 1ns / 1ps

module rtl_reach_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        rate = 1'b0;
  logic        band_long = 1'b0;
  logic        trim_long = 1'b0;
  logic [12:0] count_held = 13'd0;
  logic        count_load;
  logic        window;
  logic        detect_clear;
  logic [3:0]  band;
  logic [3:0]  code;
  logic        calibrating;
  logic        rate_active;
  logic        powered;
  logic        closed;
  logic [1:0]  tap;
  logic        lock;
  logic        loss_of_lock;
  logic        cal_done;
  logic        cal_fail;
  logic        busy;
  logic [15:0] kvcount;

  // Counts of each band in a 512-cycle window at the lo, mid and hi taps
  int          lo_count [0:15];
  int          mid_count [0:15];
  int          hi_count [0:15];
  int          failures = 0;
  int          cases = 0;

  laoclockgen_sequencer dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (1'b1),
    .start        (start),
    .auto_relock  (1'b0),
    .manual       (1'b0),
    .rate         (rate),
    .band_long    (band_long),
    .trim_long    (trim_long),
    .band_manual  (4'd0),
    .pump_manual  (4'd0),
    .count_held   (count_held),
    .count_load   (count_load),
    .quiet        (1'b0),
    .slipping     (1'b0),
    .window       (window),
    .detect_clear (detect_clear),
    .band         (band),
    .code         (code),
    .calibrating  (calibrating),
    .rate_active  (rate_active),
    .powered      (powered),
    .closed       (closed),
    .tap          (tap),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .busy         (busy),
    .kvcount      (kvcount)
  );

  always #6.4 clk = ~clk;

  // Hand the window's count to the sequencer as the holding register would
  always @(posedge clk)
    if (count_load)
      case (tap)
        2'd1:    count_held <= 13'(lo_count[band] * int'(dut.window_cycles) / 256);
        2'd3:    count_held <= 13'(hi_count[band] * int'(dut.window_cycles) / 256);
        default: count_held <= 13'(mid_count[band] * int'(dut.window_cycles) / 256);
      endcase

  // Bands 12 counts apart at mid, with the target TARGET + ABOVE at the mid count of band KEPT
  task automatic bands(input int target, input int kept, input int above, input int below_mid,
                       input int above_mid);
    for (int b = 0; b < 16; b++) begin
      mid_count[b] = target + above - 12 * (b - kept);
      lo_count[b]  = mid_count[b] - below_mid;
      hi_count[b]  = mid_count[b] + above_mid;
    end
  endtask

  // Calibrate and check where it ends
  task automatic calibrate(input string name, input int expected_band, input logic expect_fail,
                           input logic expect_trim);
    int cycles;
    rst_n = 1'b0;
    #30;
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (!closed && !cal_fail && cycles < 10000) begin
      @(negedge clk);
      cycles++;
    end
    cases++;
    $display("reach: %s: band %0d, cal_fail %0d, kvcount %0d, code %0d after %0.2f us", name, band, cal_fail,
             kvcount, code, cycles * 0.0128);
    if (band != 4'(expected_band) || cal_fail != expect_fail || (kvcount != 16'd0) != expect_trim
        || closed == expect_fail) begin
      failures++;
      $display("reach: FAIL %s: expected band %0d, cal_fail %0d, %s", name, expected_band, expect_fail,
               expect_trim ? "a trim" : "no trim");
    end
  endtask

  // Margins in 32nds of a 512-cycle count, with x the count of band 6 above the target and
  // mid 7 counts above lo and 6 below hi: below mid 32 (7 - x) + 24 x 7 - 144, above
  // 32 (x - 6) + 10 x 6 - 79. After the trim, in 32nds of a 1024-cycle count: below
  // 64 (7 - x) + 12 x 26 - 288, above 64 (x - 6) + 10 x 12 - 158. The faster band is kept
  // where its margin is at least twice the slower one's.
  initial begin
    // Faster band 6 at +120, slower band 7 at -83, trim check +216
    bands(1024, 6, 4, 7, 6);
    calibrate("faster band reaches", 6, 1'b0, 1'b1);

    // Faster band 6 at -8, slower band 7 at +45, trim check +90
    bands(1024, 6, 8, 7, 6);
    calibrate("slower band reaches", 7, 1'b0, 1'b1);

    // Mid 9 counts above lo and 3 below hi: faster band 6 kept at 32 x -1 + 216 - 144 = 40 over
    // 32 x 1 + 30 - 79 = -17, then 64 x -1 + 12 x 24 - 288 = -64 after the trim
    bands(1024, 6, 10, 9, 3);
    calibrate("faster band short after the trim", 6, 1'b1, 1'b1);

    // Mid 2 counts above lo and 10 below hi: faster band 6 at 32 x 1 + 48 - 144 = -64, slower
    // band 7 kept at 32 x -1 + 100 - 79 = -11, then 64 x -1 + 10 x 20 - 158 = -22 after the trim
    bands(1024, 6, 1, 2, 10);
    calibrate("slower band short after the trim", 7, 1'b1, 1'b1);

    // Flat bands: -224 and -187, both beyond the count error
    bands(1024, 6, 6, 2, 2);
    calibrate("neither band reaches", 6, 1'b1, 1'b0);

    // The same two reaching bands at N = 31 and with long windows
    rate = 1'b1;
    bands(992, 9, 4, 7, 6);
    calibrate("faster band reaches at N = 31", 9, 1'b0, 1'b1);
    bands(992, 9, 8, 7, 6);
    calibrate("slower band reaches at N = 31", 10, 1'b0, 1'b1);
    rate = 1'b0;
    band_long = 1'b1;
    trim_long = 1'b1;
    bands(1024, 6, 4, 7, 6);
    calibrate("faster band reaches, long windows", 6, 1'b0, 1'b1);
    bands(1024, 6, 10, 9, 3);
    calibrate("faster band short after the trim, long windows", 6, 1'b1, 1'b1);
    band_long = 1'b0;
    trim_long = 1'b0;

    // End bands: band 15 alone, band 0 above and below the target
    bands(1024, 15, 4, 7, 6);
    calibrate("band 15 reaches", 15, 1'b0, 1'b1);
    bands(1024, 15, 8, 7, 6);
    calibrate("band 15 short", 15, 1'b1, 1'b1);
    bands(1024, 0, 4, 7, 6);
    calibrate("band 0 above the target", 0, 1'b0, 1'b1);
    bands(1024, 0, -2, 7, 6);
    calibrate("band 0 reaches up to the target", 0, 1'b0, 1'b1);
    bands(1024, 0, -10, 7, 6);
    calibrate("band 0 below the target's reach", 0, 1'b1, 1'b0);

    $display("reach_cases = %0d", cases);
    $display("reach_failures = %0d", failures);
    $finish;
  end

endmodule
