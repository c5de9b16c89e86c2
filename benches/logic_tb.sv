`timescale 1ps/1fs
// Logic bench cases around the PLL model
module logic_tb;
  localparam int CTRL = 0, RATE = 1, STATUS = 2, BAND = 3, PUMP = 4, WINDOWS = 5, KVCOUNT_LO = 6, KVCOUNT_HI = 7;
  localparam int ENABLE = 1, START = 2, AUTO_RELOCK = 4, MANUAL = 8;
  localparam int LOCKED = 1, LOSS_OF_LOCK = 2, CAL_DONE = 4, CAL_FAIL = 8, BUSY = 16;

  logic rst_n, reg_write, lock, clk_logic;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;

  pll_model dut (
    .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .lock(lock), .clk_logic(clk_logic)
  );

  string scenario;
  real write_time;

  function automatic real now_us();
    return $realtime * 1e-6;
  endfunction

  task automatic write_register(input int address, input int data);
    @(negedge clk_logic);
    reg_addr = address[3:0];
    reg_wdata = data[7:0];
    reg_write = 1;
    @(posedge clk_logic);
    write_time = $realtime;
    @(negedge clk_logic);
    reg_write = 0;
  endtask

  task automatic read_register(input int address, output int data);
    @(negedge clk_logic);
    reg_addr = address[3:0];
    @(negedge clk_logic);
    data = int'(reg_rdata);
  endtask

  task automatic wait_us(input real us);
    /* verilator lint_off ZERODLY */
    #(us * 1e6);
    /* verilator lint_on ZERODLY */
  endtask

  task automatic reset_logic();
    rst_n = 0;
    reg_write = 0;
    reg_addr = 0;
    reg_wdata = 0;
    wait_us(0.1);
    rst_n = 1;
    repeat (8) @(posedge clk_logic);
  endtask

  task automatic wait_lock(input real limit_us, output bit locked, output real took_us);
    int status, cycles;
    locked = 0;
    cycles = 0;
    while (now_us() - write_time * 1e-6 < limit_us) begin
      @(negedge clk_logic);
      if (lock === 1'b1) begin
        locked = 1;
        break;
      end
      cycles++;
      if (cycles % 128 == 0) begin
        read_register(STATUS, status);
        if ((status & CAL_FAIL) != 0 && (status & BUSY) == 0) break;
      end
    end
    took_us = now_us() - write_time * 1e-6;
  endtask

  // Start from reset and wait for lock, printing its time
  task automatic start_and_lock(input int control, output bit locked);
    real took;
    reset_logic();
    write_register(CTRL, ENABLE | START | control);
    wait_lock(150.0, locked, took);
    if (!locked) $display("logic_tb: no lock within %0.1f us of enable", took);
    else $display("lock_us = %0.3f", took);
  endtask

  // Compare a register with what was written
  int mismatches;

  task automatic expect_register(input int address, input int expected, input string what);
    int value;
    read_register(address, value);
    if (value != expected) begin
      mismatches++;
      $display("logic_tb: %s reads 0x%02h, expected 0x%02h", what, value, expected);
    end
  endtask

  task automatic registers();
    mismatches = 0;
    reset_logic();
    expect_register(CTRL, 0, "CTRL after reset");
    expect_register(RATE, 0, "RATE after reset");
    expect_register(STATUS, 0, "STATUS after reset");
    expect_register(WINDOWS, 0, "WINDOWS after reset");
    write_register(CTRL, AUTO_RELOCK | MANUAL);
    expect_register(CTRL, AUTO_RELOCK | MANUAL, "CTRL");
    write_register(CTRL, START | AUTO_RELOCK | MANUAL | 8'hf0);
    expect_register(CTRL, AUTO_RELOCK | MANUAL, "CTRL with start and upper bits");
    write_register(RATE, 8'hff);
    expect_register(RATE, 1, "RATE");
    write_register(RATE, 0);
    expect_register(RATE, 0, "RATE cleared");
    write_register(WINDOWS, 8'hff);
    expect_register(WINDOWS, 3, "WINDOWS");
    write_register(WINDOWS, 2);
    expect_register(WINDOWS, 2, "WINDOWS trim bit");
    write_register(WINDOWS, 0);
    write_register(STATUS, 8'hff);
    expect_register(STATUS, 0, "STATUS after a write");
    write_register(KVCOUNT_LO, 8'hff);
    write_register(KVCOUNT_HI, 8'hff);
    expect_register(KVCOUNT_LO, 0, "KVCOUNT_LO after a write");
    expect_register(KVCOUNT_HI, 0, "KVCOUNT_HI after a write");
    for (int address = 8; address < 16; address++) expect_register(address, 0, $sformatf("address %0d", address));

    // band and code in use after a manual start
    write_register(BAND, 8'h59);
    write_register(PUMP, 8'h63);
    write_register(CTRL, ENABLE | START | MANUAL);
    wait_us(5.0);
    expect_register(BAND, 9, "BAND in manual use");
    expect_register(PUMP, 3, "PUMP in manual use");
    write_register(CTRL, 0);
    wait_us(0.5);
    expect_register(STATUS, 0, "STATUS after disable");
    $display("register_mismatches = %0d", mismatches);
  endtask

  // Reset in the middle of calibration, then a clean start
  task automatic reset_mid();
    bit locked;
    real took, reset_at;
    int clear;
    if (!$value$plusargs("reset_at_us=%f", reset_at)) reset_at = 12.0;
    reset_logic();
    write_register(CTRL, ENABLE | START);
    wait_us(reset_at);
    rst_n = 0;
    wait_us(0.05);
    clear = dut.en === 1'b0 && dut.loopen === 1'b0 && lock === 1'b0 && dut.tap0 === 1'b0 && dut.tap1 === 1'b0;
    $display("reset_outputs_clear = %0d", clear);
    wait_us(0.05);
    rst_n = 1;
    repeat (8) @(posedge clk_logic);
    mismatches = 0;
    expect_register(CTRL, 0, "CTRL after reset");
    expect_register(STATUS, 0, "STATUS after reset");
    expect_register(KVCOUNT_LO, 0, "KVCOUNT_LO after reset");
    $display("reset_register_mismatches = %0d", mismatches);
    write_register(CTRL, ENABLE | START);
    wait_lock(150.0, locked, took);
    if (locked) $display("lock_us = %0.3f", took);
    else $display("logic_tb: no lock within %0.1f us of the new start", took);
  endtask

  // Loss of lock from a shift of the whole VCO table after lock
  task automatic loss();
    bit locked;
    real took, shift_pct, fell_at;
    int auto_relock, status, band_before, band_after;
    if (!$value$plusargs("auto_relock=%d", auto_relock)) auto_relock = 0;
    if (!$value$plusargs("shift_pct=%f", shift_pct)) shift_pct = 3.0;
    start_and_lock(auto_relock != 0 ? AUTO_RELOCK : 0, locked);
    if (!locked) return;
    read_register(BAND, band_before);

    // past two lock windows, so the loss is not a failed attempt
    wait_us(6.0);
    dut.shift_table(shift_pct / 100.0);
    fell_at = now_us();
    while (lock === 1'b1 && now_us() - fell_at < 20.0) @(negedge clk_logic);
    if (lock === 1'b1) begin
      $display("logic_tb: lock held for 20 us after the shift");
      return;
    end
    $display("lock_fell_us = %0.3f", now_us() - fell_at);
    read_register(STATUS, status);
    $display("loss_of_lock = %0d", (status & LOSS_OF_LOCK) != 0);
    write_time = $realtime;
    wait_lock(auto_relock != 0 ? 150.0 : 60.0, locked, took);
    read_register(STATUS, status);
    read_register(BAND, band_after);
    $display("relocked = %0d", locked);
    if (locked) $display("relock_us = %0.3f", took);
    $display("busy_after = %0d", (status & BUSY) != 0);
    $display("band_before = %0d", band_before);
    $display("band_after = %0d", band_after);
  endtask

  // Loss of lock seen only in the divhalf count
  // The pump is held and lockwin kept low, so the VCO runs on at a frequency the bench sets, and
  // only the 256-cycle count of divhalf (128 at lock) can show the loss.
  localparam int LOCK_COUNT = 128;
  // A 128-cycle monitor window with its settle and read cycles
  localparam real MONITOR_US = 134 * 0.0128;

  real table_factor;
  int early_cycles;

  task automatic move_table(input real counts);
    real factor;
    factor = 1.0 + counts / LOCK_COUNT;
    dut.shift_table(factor / table_factor - 1.0);
    table_factor = factor;
  endtask

  task automatic watch_lock(input real limit_us, output bit fell, output real fell_us);
    real from;
    from = now_us();
    while (lock === 1'b1 && now_us() - from < limit_us) @(negedge clk_logic);
    fell = lock !== 1'b1;
    fell_us = now_us() - from;
  endtask

  // Table back, pump and lockwin released, and lock declared again on the real lockwin
  // The loop takes a few microseconds to pull the phase back, and lockwin may end a lock that
  // held, so the wait for lock starts after that.
  task automatic free_loop(output bit locked);
    real took;
    move_table(0.0);
    dut.hold_pump(0);
    dut.hold_lockwin(0);
    wait_us(4.0);
    write_time = $realtime;
    wait_lock(30.0, locked, took);
  endtask

  task automatic count_side(input string side, input real sign, input real near, input real far,
                            input int hold_windows, input int loss_windows);
    bit fell, locked, early;
    real fell_us;

    // Hold lock within one count for HOLD_WINDOWS
    dut.hold_pump(1);
    dut.hold_lockwin(1);
    move_table(sign * near);
    watch_lock(hold_windows * MONITOR_US, fell, fell_us);
    $display("count_%s_near_held = %0d", side, !fell);
    if (fell) begin
      free_loop(locked);
      dut.hold_pump(1);
      dut.hold_lockwin(1);
    end

    // Lose lock beyond one count within LOSS_WINDOWS, and keep it low while the fault stays
    move_table(sign * far);
    watch_lock(loss_windows * MONITOR_US, fell, fell_us);
    $display("count_%s_far_lost = %0d", side, fell);
    if (fell) begin
      $display("count_%s_far_lost_us = %0.3f", side, fell_us);
      early = 0;
      repeat (early_cycles) begin
        @(negedge clk_logic);
        if (lock === 1'b1) early = 1;
      end
      $display("count_%s_early_lock = %0d", side, early);
    end
    free_loop(locked);
    $display("count_%s_relocked = %0d", side, locked);
  endtask

  task automatic count_loss();
    bit locked;
    real near, far;
    int status, hold_windows, loss_windows;
    if (!$value$plusargs("near_counts=%f", near)) $fatal(1, "logic_tb: count_loss needs +near_counts");
    if (!$value$plusargs("far_counts=%f", far)) $fatal(1, "logic_tb: count_loss needs +far_counts");
    if (!$value$plusargs("early_cycles=%d", early_cycles)) $fatal(1, "logic_tb: count_loss needs +early_cycles");
    if (!$value$plusargs("hold_windows=%d", hold_windows)) hold_windows = 6;
    if (!$value$plusargs("loss_windows=%d", loss_windows)) loss_windows = 4;
    table_factor = 1.0;
    start_and_lock(0, locked);
    if (!locked) return;

    // past two lock windows, so a loss is not a failed attempt
    wait_us(6.0);
    count_side("high", 1.0, near, far, hold_windows, loss_windows);
    read_register(STATUS, status);
    $display("loss_of_lock = %0d", (status & LOSS_OF_LOCK) != 0);
    wait_us(2.0);
    count_side("low", -1.0, near, far, hold_windows, loss_windows);
  endtask

  initial begin
    rst_n = 0;
    reg_write = 0;
    reg_addr = 0;
    reg_wdata = 0;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "logic_tb: no +scenario given");
    if (scenario == "registers") registers();
    else if (scenario == "reset") reset_mid();
    else if (scenario == "loss") loss();
    else if (scenario == "count_loss") count_loss();
    else $fatal(1, "logic_tb: unknown scenario '%s'", scenario);
    dut.report();
    $finish;
  end
endmodule
