// Logic smoke test around a table VCO
`timescale 1ps / 1fs

module rtl_smoke_tb;

  localparam real CLK_HALF_PS = 6400.0;
  localparam real KV_MHZ_PER_V = 180.0;
  localparam real TRIM_K32 = 491.0;

  logic       clk_logic = 1'b0;
  logic       rst_n;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       divhalf = 1'b0;
  logic       lockwin = 1'b0;
  logic       b0, b1, b2, b3;
  logic       c0, c1, c2, c3;
  logic       p0, p1, p2, p3, s0, s1;
  logic       en;
  logic       loopen;
  logic       tap0, tap1;

  real        band_mhz [0:15];
  real        offset_mhz = 0.0;
  real        vctrl = 0.6;
  logic       stuck_lockwin = 1'b0;
  logic       odd_lockwin = 1'b0;
  logic       tap_used = 1'b0;
  logic       n8_seen = 1'b0;
  int         failures = 0;

  laoclockgen_logic dut (.*);

  always #(CLK_HALF_PS) clk_logic = ~clk_logic;

  // Band frequencies at vctrl = 0.6 V
  initial begin
    band_mhz[0]  = 5352.0;
    band_mhz[1]  = 5298.0;
    band_mhz[2]  = 5246.0;
    band_mhz[3]  = 5193.0;
    band_mhz[4]  = 5140.0;
    band_mhz[5]  = 5088.0;
    band_mhz[6]  = 5034.0;
    band_mhz[7]  = 4981.0;
    band_mhz[8]  = 4930.0;
    band_mhz[9]  = 4880.0;
    band_mhz[10] = 4828.0;
    band_mhz[11] = 4776.0;
    band_mhz[12] = 4725.0;
    band_mhz[13] = 4674.0;
    band_mhz[14] = 4622.0;
    band_mhz[15] = 4571.0;
  end

  // Drive vctrl from the tap while the loop is open
  always @* begin
    if (!loopen)
      case ({tap1, tap0})
        2'd1: vctrl = 0.4;
        2'd2: vctrl = 0.6;
        2'd3: vctrl = 0.8;
        default: ;
      endcase
  end

  // Toggle at f_vco/16 in calibration, and at half the reference in a closed loop
  initial
    forever begin
      real f_mhz;
      if (en !== 1'b1)
        #(2.0 * CLK_HALF_PS);
      else begin
        if (loopen === 1'b1)
          #(CLK_HALF_PS);
        else begin
          f_mhz = band_mhz[{b3, b2, b1, b0}] + offset_mhz + KV_MHZ_PER_V * (vctrl - 0.6);
          #(8.0e6 / f_mhz);
        end
        divhalf = ~divhalf;
      end
    end

  // A hit on the reference cycle that ends at the falling edge of clk_logic alone
  always @(clk_logic)
    lockwin <= #500 loopen && (stuck_lockwin || (odd_lockwin && clk_logic));

  always @(posedge clk_logic) begin
    if (tap1 || tap0)
      tap_used <= 1'b1;
    if ({tap1, tap0} == 2'd3 && {p3, p2, p1, p0, s1, s0} == {4'd2, 2'd0})
      n8_seen <= 1'b1;
  end

  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_logic);
    reg_write = 1'b0;
    reg_addr  = 4'd2;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    #1000;
    data = reg_rdata;
    reg_addr = 4'd2;
  endtask

  // Poll STATUS until one of the bits in mask is set
  task automatic wait_status(input logic [7:0] mask, input real limit_us, output real waited_us);
    real start_ps;
    logic [7:0] status;
    start_ps = $realtime;
    status = 8'd0;
    while ((status & mask) == 8'd0 && $realtime - start_ps < limit_us * 1.0e6)
      read_reg(4'd2, status);
    waited_us = ($realtime - start_ps) / 1.0e6;
  endtask

  task automatic check(input logic pass, input string what);
    if (pass)
      $display("smoke: ok   %s", what);
    else begin
      $display("smoke: FAIL %s", what);
      failures++;
    end
  endtask

  task automatic restart(input real offset);
    rst_n = 1'b0;
    offset_mhz = offset;
    stuck_lockwin = 1'b0;
    odd_lockwin = 1'b0;
    #50000;
    @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_logic);
  endtask

  function automatic int trim_code(input int difference, input int n, input int window);
    int value;
    value = $rtoi(TRIM_K32 * n / 32.0 * window / 1024.0 / difference + 0.5) - 12;
    return value < 0 ? 0 : value > 15 ? 15 : value;
  endfunction

  // Lock-window hits for 1 us
  task automatic hits(input logic odd);
    if (odd)
      odd_lockwin = 1'b1;
    else
      stuck_lockwin = 1'b1;
    #1000000;
    odd_lockwin = 1'b0;
    stuck_lockwin = 1'b0;
  endtask

  initial begin
    real        took_us;
    logic [7:0] status;
    logic [7:0] band;
    logic [7:0] pump;
    logic [7:0] low;
    logic [7:0] high;
    int         difference;

    // Cold start at N = 32
    restart(0.0);
    check({b3, b2, b1, b0} == 4'd8, "band 8 after reset");
    $display("smoke: cold start at N = 32, target 5000 MHz between bands 6 and 7");
    write_reg(4'd1, 8'h00);
    write_reg(4'd0, 8'h03);
    wait_status(8'h09, 100.0, took_us);
    read_reg(4'd2, status);
    read_reg(4'd3, band);
    read_reg(4'd4, pump);
    read_reg(4'd6, low);
    read_reg(4'd7, high);
    difference = int'({high, low});
    $display("smoke: lock after %0.2f us, band %0d, code %0d, kvcount %0d", took_us, band, pump, difference);
    check(status[0] && status[2] && !status[3], "locked with cal_done and no cal_fail");
    check(took_us < 50.0, "lock within 50 us of start");

    // Busy stays high for two windows after the declaration
    check(status[4], "busy while the lock is on probation");
    repeat (400) @(posedge clk_logic);
    read_reg(4'd2, status);
    check(status[0] && !status[4], "still locked and no longer busy after two windows");
    check(n8_seen, "trim counted at N = 8");
    check(band == 8'd7, "band 7, whose reach leaves more room, kept by the neighbour compare");
    check(difference >= 28 && difference <= 31, "trim count difference 28 to 31");
    check(pump == trim_code(difference, 32, 1024), "pump code from the trim formula");
    check(loopen && !tap1 && !tap0 && {p3, p2, p1, p0, s1, s0} == {4'd8, 2'd0}, "loop closed at N = 32, tap off");

    // Change to N = 31, never calibrated
    $display("smoke: change to N = 31, not calibrated yet");
    write_reg(4'd1, 8'h01);
    wait_status(8'h09, 100.0, took_us);
    read_reg(4'd2, status);
    read_reg(4'd3, band);
    read_reg(4'd4, pump);
    read_reg(4'd6, low);
    read_reg(4'd7, high);
    difference = int'({high, low});
    $display("smoke: lock after %0.2f us, band %0d, code %0d, kvcount %0d", took_us, band, pump, difference);
    check(status[0] && !status[3], "locked at N = 31");
    check(pump == trim_code(difference, 31, 1024), "pump code from the trim formula at N = 31");
    check(band == 8'd10, "band 10 for 4843.75 MHz");
    check({p3, p2, p1, p0, s1, s0} == {4'd7, 2'd3}, "divider at P = 7, S = 3");

    // Back to N = 32 with stored codes
    $display("smoke: change back to N = 32 with stored codes");
    tap_used = 1'b0;
    write_reg(4'd1, 8'h00);
    wait_status(8'h09, 20.0, took_us);
    read_reg(4'd2, status);
    read_reg(4'd3, band);
    $display("smoke: lock after %0.2f us, band %0d", took_us, band);
    check(status[0] && band == 8'd7, "locked on stored band 7");
    check(!tap_used && took_us < 3.0, "no new calibration");

    // Manual start
    $display("smoke: manual start with band 5 and code 9");
    write_reg(4'd3, 8'h05);
    write_reg(4'd4, 8'h09);
    write_reg(4'd0, 8'h0b);
    wait_status(8'h01, 20.0, took_us);
    check(lock && {b3, b2, b1, b0} == 4'd5 && {c3, c2, c1, c0} == 4'd9 && loopen, "manual band and code in use, locked");

    // Long windows, then a loss of lock with auto_relock
    restart(0.0);
    $display("smoke: cold start with 512 and 2048 cycle windows and auto_relock");
    write_reg(4'd5, 8'h03);
    write_reg(4'd0, 8'h07);
    wait_status(8'h09, 100.0, took_us);
    read_reg(4'd2, status);
    read_reg(4'd3, band);
    read_reg(4'd4, pump);
    read_reg(4'd6, low);
    read_reg(4'd7, high);
    difference = int'({high, low});
    $display("smoke: lock after %0.2f us, band %0d, code %0d, kvcount %0d", took_us, band, pump, difference);
    check(status[0] && band == 8'd7, "locked on band 7 with long windows");
    check(difference >= 57 && difference <= 61, "trim count difference 57 to 61");
    check(pump == trim_code(difference, 32, 2048), "pump code from the trim formula with K doubled");
    repeat (400) @(posedge clk_logic);
    tap_used = 1'b0;
    stuck_lockwin = 1'b1;
    #1000000;
    stuck_lockwin = 1'b0;
    read_reg(4'd2, status);
    check(status[1] && !status[0] && status[4], "loss_of_lock set and the sequence restarted");
    wait_status(8'h09, 100.0, took_us);
    read_reg(4'd2, status);
    $display("smoke: status 0x%02h after %0.2f us more", status, took_us);
    check(status[0] && status[1] && tap_used, "locked again after a new calibration, loss_of_lock kept");

    // Target above band 0
    restart(-400.0);
    $display("smoke: cold start with band 0 at 4952 MHz, below the target");
    write_reg(4'd0, 8'h03);
    wait_status(8'h09, 100.0, took_us);
    read_reg(4'd2, status);
    read_reg(4'd3, band);
    $display("smoke: status 0x%02h after %0.2f us, band %0d", status, took_us, band);
    check(status[3] && !status[0] && !status[4], "cal_fail set, no lock, not busy");
    check(band == 8'd0 && !loopen, "ended on band 0 with the loop open");

    // Loop that never locks
    restart(0.0);
    stuck_lockwin = 1'b1;
    $display("smoke: cold start with lockwin held high in closed loop");
    write_reg(4'd0, 8'h03);
    wait_status(8'h09, 150.0, took_us);
    read_reg(4'd2, status);
    $display("smoke: status 0x%02h after %0.2f us", status, took_us);
    check(status[3] && !status[0], "cal_fail after the retry");
    check(took_us > 75.0, "two attempts with 8 us timeouts");

    // Hits on every other reference cycle, without auto_relock
    restart(0.0);
    $display("smoke: lock-window hits on the reference cycles that end at falling clock edges");
    write_reg(4'd0, 8'h03);
    wait_status(8'h09, 100.0, took_us);
    repeat (400) @(posedge clk_logic);
    hits(1'b1);
    read_reg(4'd2, status);
    check(status[1] && !status[0], "loss of lock seen on the falling-edge reference cycles");
    #20000000;
    read_reg(4'd2, status);
    $display("smoke: status 0x%02h 20 us after the hits", status);
    check(status[1] && !status[0] && !status[4] && !status[3], "lock stays low without auto_relock, not busy");

    // auto_relock restarts twice, then gives up
    restart(0.0);
    $display("smoke: three losses with auto_relock");
    write_reg(4'd0, 8'h07);
    for (int loss = 1; loss <= 3; loss++) begin
      wait_status(8'h09, 100.0, took_us);
      read_reg(4'd2, status);
      check(status[0] && !status[3], $sformatf("locked before loss %0d", loss));
      repeat (400) @(posedge clk_logic);
      hits(1'b0);
    end
    wait_status(8'h08, 10.0, took_us);
    read_reg(4'd2, status);
    $display("smoke: status 0x%02h after the third loss", status);
    check(status[3] && !status[0] && !status[4] && !loopen, "cal_fail after the third loss, loop open");

    // Manual start that never locks
    restart(0.0);
    stuck_lockwin = 1'b1;
    $display("smoke: manual start with lockwin held high");
    write_reg(4'd3, 8'h07);
    write_reg(4'd4, 8'h06);
    write_reg(4'd0, 8'h0b);
    #5000000;
    read_reg(4'd2, status);
    check(status[4] && !status[3], "busy and no cal_fail 5 us after a manual start");
    wait_status(8'h08, 20.0, took_us);
    read_reg(4'd2, status);
    $display("smoke: status 0x%02h after %0.2f us more", status, took_us);
    check(status[3] && !status[4] && !status[0], "cal_fail after the lock timeout in manual mode");
    check(took_us > 3.0 && took_us < 6.0, "timeout 8 us after the loop closed");

    $display("smoke_failures = %0d", failures);
    $finish;
  end

endmodule
