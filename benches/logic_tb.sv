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

    // band 8 from reset, so the VCO never starts in the fastest band
    if (dut.band != 8) begin
      mismatches++;
      $display("logic_tb: band pins at %0d after reset, expected 8", dut.band);
    end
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
  bit loss_flagged;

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

  // Table back, pump and lockwin released, and lock declared again after a new start
  task automatic free_loop(output bit locked);
    real took;
    move_table(0.0);
    dut.hold_pump(0);
    dut.hold_lockwin(0);
    wait_us(4.0);

    // without auto_relock only a new start declares lock again; wait past its two windows
    write_register(CTRL, ENABLE | START);
    wait_lock(60.0, locked, took);
    if (locked) wait_us(6.0);
  endtask

  task automatic count_side(input string side, input real sign, input real near, input real far,
                            input int hold_windows, input int loss_windows);
    bit fell, locked, early;
    real fell_us;
    int status;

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
      read_register(STATUS, status);
      if (side == "high") loss_flagged = (status & LOSS_OF_LOCK) != 0;
    end
    free_loop(locked);
    $display("count_%s_relocked = %0d", side, locked);
  endtask

  task automatic count_loss();
    bit locked;
    real near, far;
    int hold_windows, loss_windows;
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
    loss_flagged = 0;
    count_side("high", 1.0, near, far, hold_windows, loss_windows);
    $display("loss_of_lock = %0d", loss_flagged);
    count_side("low", -1.0, near, far, hold_windows, loss_windows);
  endtask

  // lockwin hits on one edge of clk_logic alone, that is on every other reference cycle
  // Each hit is forced from just after one clk_logic edge to just after the next, so that
  // only the second edge samples it, as the model's own lockwin changes.
  task automatic lockwin_burst(input string edge_name, input int pulses, output bit lost);
    real from;
    dut.hold_lockwin(1);
    for (int pulse = 0; pulse < pulses; pulse++) begin
      if (edge_name == "falling") @(posedge clk_logic);
      else @(negedge clk_logic);
      #(dut.lockwin_width * 1e12);
      force dut.lockwin_out = 1'b1;
      if (edge_name == "falling") @(negedge clk_logic);
      else @(posedge clk_logic);
      #(dut.lockwin_width * 1e12);
      force dut.lockwin_out = 1'b0;
      repeat (3) @(posedge clk_logic);
    end
    from = now_us();
    while (lock === 1'b1 && now_us() - from < 1.0) @(negedge clk_logic);
    lost = lock !== 1'b1;
    release dut.lockwin_out;
    dut.hold_lockwin(0);
  endtask

  task automatic lockwin_edges();
    bit locked, lost;
    real took;
    int pulses;
    if (!$value$plusargs("pulses=%d", pulses)) pulses = 6;
    start_and_lock(0, locked);
    if (!locked) return;
    wait_us(6.0);
    lockwin_burst("falling", pulses, lost);
    $display("lockwin_falling_lost = %0d", lost);

    // a new start, then the same on the rising edges
    write_register(CTRL, ENABLE | START);
    wait_lock(60.0, locked, took);
    if (!locked) begin
      $display("logic_tb: no lock within %0.1f us of the new start", took);
      return;
    end
    wait_us(6.0);
    lockwin_burst("rising", pulses, lost);
    $display("lockwin_rising_lost = %0d", lost);
  endtask

  // Calibrations begun, seen as the divider going to N = 8
  int calibrations;
  bit was_calibrating;

  initial begin
    calibrations = 0;
    was_calibrating = 0;
    forever begin
      @(negedge clk_logic);
      if (dut.ratio == 8 && !was_calibrating) calibrations++;
      was_calibrating = dut.ratio == 8;
    end
  end

  function automatic int tap_in_use();
    return int'({dut.tap1, dut.tap0});
  endfunction

  // Wait for the tap of a calibration step, at most LIMIT_US
  task automatic wait_tap(input int wanted, input real limit_us, output bit found);
    real from;
    from = now_us();
    while (tap_in_use() != wanted && now_us() - from < limit_us) @(negedge clk_logic);
    found = tap_in_use() == wanted;
  endtask

  task automatic print_frequency_error();
    real first, last;
    @(dut.divider_edge_seen);
    first = dut.divider_edge_time();
    repeat (156) @(dut.divider_edge_seen);
    last = dut.divider_edge_time();
    $display("lock_error_ppm = %0.3f", (156.0 / (last - first) / dut.fref - 1.0) * 1e6);
  endtask

  // Band, code, trim count, status and loop state as the logic leaves them
  task automatic print_state();
    int band, code, low, high, status;
    if (lock === 1'b1) print_frequency_error();
    read_register(BAND, band);
    read_register(PUMP, code);
    read_register(KVCOUNT_LO, low);
    read_register(KVCOUNT_HI, high);
    read_register(STATUS, status);
    $display("band = %0d", band);
    $display("code = %0d", code);
    $display("kvcount = %0d", (high << 8) | low);
    $display("cal_fail = %0d", (status & CAL_FAIL) != 0);
    $display("busy = %0d", (status & BUSY) != 0);
    $display("lock_vctrl_v = %0.4f", dut.filter.v1);
    $display("loop_closed = %0d", dut.loopen === 1'b1);
    $display("ratio = %0d", dut.ratio);
  endtask

  // Watch lock and loss_of_lock for HOLD_US; held is 0 when lock fell or a loss was flagged
  task automatic watch_held(input real hold_us, output bit held);
    real from;
    int status;
    from = now_us();
    held = 1;
    while (now_us() - from < hold_us) begin
      read_register(STATUS, status);
      if (lock !== 1'b1 || (status & LOSS_OF_LOCK) != 0) begin
        held = 0;
        break;
      end
    end
  endtask

  // Watch for any lock, busy or new calibration over WAIT_US
  task automatic watch_quiet(input real wait_us_limit, output bit locked, output bit busy_seen,
                             output bit calibrated, output bit loss_held);
    real from;
    int status, first_count;
    from = now_us();
    first_count = calibrations;
    locked = 0;
    busy_seen = 0;
    loss_held = 1;
    while (now_us() - from < wait_us_limit) begin
      read_register(STATUS, status);
      if (lock === 1'b1 || (status & LOCKED) != 0) locked = 1;
      if ((status & BUSY) != 0) busy_seen = 1;
      if ((status & LOSS_OF_LOCK) == 0) loss_held = 0;
    end
    calibrated = calibrations != first_count;
  endtask

  // Cold start, then lock watched for a while, or the failed state watched for a lock
  task automatic cold_watch();
    bit locked, held, busy_seen, calibrated, loss_held;
    real took, hold_us;
    int ratio;
    if (!$value$plusargs("rate=%d", ratio)) ratio = 32;
    if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 40.0;
    reset_logic();
    write_register(RATE, ratio == 31 ? 1 : 0);
    write_register(CTRL, ENABLE | START);
    wait_lock(150.0, locked, took);
    if (locked) begin
      $display("lock_us = %0.3f", took);
      wait_us(2.0);
      print_state();
      watch_held(hold_us, held);
      $display("lock_held = %0d", held);
    end else begin
      $display("logic_tb: no lock within %0.1f us of enable", took);
      watch_quiet(hold_us, locked, busy_seen, calibrated, loss_held);
      $display("lock_after_fail = %0d", locked);
      print_state();
    end
  endtask

  // Manual start on a band that cannot reach the target
  task automatic manual_unreachable();
    int band, code, status;
    real started, limit_us, fail_us;
    bit locked;
    if (!$value$plusargs("band=%d", band)) $fatal(1, "logic_tb: manual_unreachable needs +band");
    if (!$value$plusargs("code=%d", code)) code = 6;
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 40.0;
    reset_logic();
    write_register(BAND, band);
    write_register(PUMP, code);
    write_register(CTRL, ENABLE | START | MANUAL);
    started = write_time * 1e-6;
    locked = 0;
    fail_us = -1.0;
    while (now_us() - started < limit_us) begin
      read_register(STATUS, status);
      if (lock === 1'b1 || (status & LOCKED) != 0) locked = 1;
      if ((status & CAL_FAIL) != 0 && fail_us < 0.0) fail_us = now_us() - started;
    end
    $display("lock_seen = %0d", locked);
    if (fail_us >= 0.0) $display("cal_fail_us = %0.3f", fail_us);
    print_state();
  endtask

  // Losses forced with auto_relock set: after each lock the table moves so that the band in
  // use cannot reach the target, alternately up by SHIFT_PCT and back.
  task automatic relock_limit();
    bit locked, up, busy_seen, calibrated, loss_held;
    real took, shift_pct, fell_at, watch_us;
    int losses, first, rounds;
    if (!$value$plusargs("shift_pct=%f", shift_pct)) shift_pct = 3.0;
    if (!$value$plusargs("rounds=%d", rounds)) rounds = 5;
    if (!$value$plusargs("watch_us=%f", watch_us)) watch_us = 60.0;
    start_and_lock(AUTO_RELOCK, locked);
    if (!locked) return;
    first = calibrations;
    losses = 0;
    up = 1;
    while (locked && losses < rounds) begin
      // past two lock windows, so the loss is not a failed attempt
      wait_us(6.0);
      dut.shift_table(up ? shift_pct / 100.0 : 1.0 / (1.0 + shift_pct / 100.0) - 1.0);
      up = !up;
      fell_at = now_us();
      while (lock === 1'b1 && now_us() - fell_at < 20.0) @(negedge clk_logic);
      if (lock === 1'b1) begin
        $display("logic_tb: lock held for 20 us after the shift");
        break;
      end
      losses++;
      write_time = $realtime;
      wait_lock(150.0, locked, took);
    end
    $display("losses = %0d", losses);
    $display("restarts = %0d", calibrations - first);
    watch_quiet(watch_us, locked, busy_seen, calibrated, loss_held);
    $display("lock_after_fail = %0d", locked);
    $display("busy_after_fail = %0d", busy_seen);
    $display("calibrated_after_fail = %0d", calibrated);
    print_state();
  endtask

  // A loss without auto_relock from which the loop itself recovers: the table moves away
  // until lock falls, then back, and lock must stay low until the next start.
  task automatic loss_held_low();
    bit locked, busy_seen, calibrated, loss_held;
    real took, shift_pct, fell_at, watch_us;
    if (!$value$plusargs("shift_pct=%f", shift_pct)) shift_pct = 3.0;
    if (!$value$plusargs("watch_us=%f", watch_us)) watch_us = 60.0;
    start_and_lock(0, locked);
    if (!locked) return;
    wait_us(6.0);
    dut.shift_table(shift_pct / 100.0);
    fell_at = now_us();
    while (lock === 1'b1 && now_us() - fell_at < 20.0) @(negedge clk_logic);
    if (lock === 1'b1) begin
      $display("logic_tb: lock held for 20 us after the shift");
      return;
    end
    $display("lock_fell_us = %0.3f", now_us() - fell_at);
    wait_us(2.0);
    dut.shift_table(1.0 / (1.0 + shift_pct / 100.0) - 1.0);
    watch_quiet(watch_us, locked, busy_seen, calibrated, loss_held);
    $display("lock_again = %0d", locked);
    $display("busy_seen = %0d", busy_seen);
    $display("calibrated_again = %0d", calibrated);
    $display("loss_of_lock_held = %0d", loss_held);

    // the next start clears the loss and locks
    write_register(CTRL, ENABLE | START);
    wait_lock(150.0, locked, took);
    if (locked) $display("restart_lock_us = %0.3f", took);
    else $display("logic_tb: no lock within %0.1f us of the next start", took);
    print_state();
  endtask

  // A step reached, for the interruptions: tap mid plus 4 us is in the search, tap lo plus
  // 2 us in the trim's first window
  task automatic reach_step(input string step, output bit found);
    if (step == "search") begin
      wait_tap(2, 20.0, found);
      if (found) wait_us(4.0);
    end else if (step == "trim") begin
      wait_tap(1, 40.0, found);
      if (found) wait_us(2.0);
    end else $fatal(1, "logic_tb: unknown step '%s'", step);
    if (!found) $display("logic_tb: the %s was not reached", step);
  endtask

  // Lock after a write, its time printed and the state 2 us later; WHAT names the write
  task automatic lock_after(input string what);
    bit locked;
    real took;
    wait_lock(150.0, locked, took);
    if (locked) begin
      $display("lock_us = %0.3f", took);
      wait_us(2.0);
    end else $display("logic_tb: no lock within %0.1f us of %s", took, what);
    print_state();
  endtask

  // RATE written during a calibration step
  task automatic rate_during();
    bit found;
    string step;
    if (!$value$plusargs("step=%s", step)) $fatal(1, "logic_tb: rate_during needs +step");
    reset_logic();
    write_register(RATE, 0);
    write_register(CTRL, ENABLE | START);
    reach_step(step, found);
    if (!found) return;
    write_register(RATE, 1);
    lock_after("the RATE write");
  endtask

  // Enable dropped during the trim, then a new start
  task automatic enable_drop();
    bit locked, found, busy_seen, calibrated, loss_held;
    int status;
    reset_logic();
    write_register(CTRL, ENABLE | START);
    reach_step("trim", found);
    if (!found) return;
    write_register(CTRL, 0);
    wait_us(1.0);
    read_register(STATUS, status);
    $display("stopped_outputs_idle = %0d", dut.en === 1'b0 && dut.loopen === 1'b0 && dut.tap0 === 1'b0 &&
                                           dut.tap1 === 1'b0 && lock === 1'b0);
    $display("stopped_busy = %0d", (status & BUSY) != 0);
    watch_quiet(10.0, locked, busy_seen, calibrated, loss_held);
    $display("stopped_activity = %0d", locked || busy_seen || calibrated || dut.en !== 1'b0);
    write_register(CTRL, ENABLE | START);
    lock_after("the new start");
  endtask

  // start written again during the search
  task automatic start_twice();
    bit found;
    reset_logic();
    write_register(CTRL, ENABLE | START);
    reach_step("search", found);
    if (!found) return;
    write_register(CTRL, ENABLE | START);
    lock_after("the second start");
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
    else if (scenario == "cold") cold_watch();
    else if (scenario == "manual_unreachable") manual_unreachable();
    else if (scenario == "relock_limit") relock_limit();
    else if (scenario == "loss_held_low") loss_held_low();
    else if (scenario == "rate_during") rate_during();
    else if (scenario == "enable_drop") enable_drop();
    else if (scenario == "start_twice") start_twice();
    else if (scenario == "lockwin_edges") lockwin_edges();
    else $fatal(1, "logic_tb: unknown scenario '%s'", scenario);
    dut.report();
    $finish;
  end
endmodule
