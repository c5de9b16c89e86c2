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
    reset_logic();
    write_register(CTRL, ENABLE | START | (auto_relock != 0 ? AUTO_RELOCK : 0));
    wait_lock(150.0, locked, took);
    if (!locked) begin
      $display("logic_tb: no lock within %0.1f us of enable", took);
      return;
    end
    $display("lock_us = %0.3f", took);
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

  initial begin
    rst_n = 0;
    reg_write = 0;
    reg_addr = 0;
    reg_wdata = 0;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "logic_tb: no +scenario given");
    if (scenario == "registers") registers();
    else if (scenario == "reset") reset_mid();
    else if (scenario == "loss") loss();
    else $fatal(1, "logic_tb: unknown scenario '%s'", scenario);
    dut.report();
    $finish;
  end
endmodule
