`timescale 1ps/1fs
// PLL model testbench
module pll_model_tb;
  localparam int CTRL = 0, RATE = 1, STATUS = 2, BAND = 3, PUMP = 4, WINDOWS = 5, KVCOUNT_LO = 6, KVCOUNT_HI = 7;
  localparam int ENABLE = 1, START = 2, AUTO_RELOCK = 4, MANUAL = 8;
  localparam int LOCKED = 1, CAL_FAIL = 8, BUSY = 16;
  localparam real RAMP_C_PER_S = 165.0 / 200e-6;
  localparam real RAMP_HOLD_US = 2.0;

  logic rst_n, reg_write, lock, clk_logic;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;

  pll_model dut (
    .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .lock(lock), .clk_logic(clk_logic)
  );

  string scenario;
  int rate, timeout_us;
  real write_time;

  function automatic real now_us();
    return $realtime * 1e-6;
  endfunction

  // Register port, launched on the falling edge of clk_logic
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

  // Wait for lock, or for a calibration that ended failed; time in us from the last write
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

  // Wait for lock to fall after a change, then rise again
  task automatic wait_relock(input real limit_us, output bit locked, output real took_us);
    int cycles;
    cycles = 0;
    while (lock === 1'b1 && cycles < 80) begin
      @(negedge clk_logic);
      cycles++;
    end
    if (lock === 1'b1) begin
      $display("model: lock stayed high for 1 us after the change");
      dut.assertions++;
    end
    wait_lock(limit_us, locked, took_us);
  endtask

  // Divider frequency against the reference over 156 divider periods
  task automatic print_frequency_error();
    real first, last;
    @(dut.divider_edge_seen);
    first = dut.divider_edge_time();
    repeat (156) @(dut.divider_edge_seen);
    last = dut.divider_edge_time();
    $display("lock_error_ppm = %0.3f", (156.0 / (last - first) / dut.fref - 1.0) * 1e6);
  endtask

  task automatic print_lock_state(input int ratio);
    int band, code, low, high, status;
    real v, kv, icp, bandwidth, margin;
    if (lock === 1'b1) print_frequency_error();
    read_register(BAND, band);
    read_register(PUMP, code);
    read_register(KVCOUNT_LO, low);
    read_register(KVCOUNT_HI, high);
    read_register(STATUS, status);
    v = dut.filter.v1;
    kv = dut.vco.gain(band & 15, v);
    icp = dut.pump.mean(code & 15);
    dut.loop_figures(icp * dut.pulse_gain(), kv, ratio, bandwidth, margin);
    $display("band = %0d", band);
    $display("code = %0d", code);
    $display("kvcount = %0d", (high << 8) | low);
    $display("cal_fail = %0d", (status & CAL_FAIL) != 0);
    $display("lock_vctrl_v = %0.4f", v);
    $display("kv_mhz_per_v = %0.2f", kv * 1e-6);
    $display("icp_ua = %0.2f", icp * 1e6);
    $display("bw_mhz = %0.4f", bandwidth * 1e-6);
    $display("pm_deg = %0.2f", margin);

    // the same from the pump's DC current alone, printed beside them
    dut.loop_figures(icp, kv, ratio, bandwidth, margin);
    $display("bw_dc_mhz = %0.4f", bandwidth * 1e-6);
    $display("pm_dc_deg = %0.2f", margin);
  endtask

  // Band, code and trim count in use, as NAME
  task automatic print_codes(input string name);
    int band, code, low, high;
    read_register(BAND, band);
    read_register(PUMP, code);
    read_register(KVCOUNT_LO, low);
    read_register(KVCOUNT_HI, high);
    $display("band_%s = %0d", name, band);
    $display("code_%s = %0d", name, code);
    $display("kvcount_%s = %0d", name, (high << 8) | low);
  endtask

  task automatic cold();
    bit locked;
    real took;
    int windows, auto_relock;
    if (!$value$plusargs("windows=%d", windows)) windows = 0;
    if (!$value$plusargs("auto_relock=%d", auto_relock)) auto_relock = 0;
    $display("model: cold start at N = %0d, figures from the real-number model", rate);
    reset_logic();
    if (windows != 0) write_register(WINDOWS, windows);
    write_register(RATE, rate == 31 ? 1 : 0);
    write_register(CTRL, ENABLE | START | (auto_relock != 0 ? AUTO_RELOCK : 0));
    wait_lock(timeout_us, locked, took);
    if (locked) $display("lock_us = %0.3f", took);
    else $display("model: no lock within %0.1f us of enable", took);
    wait_us(2.0);
    print_lock_state(rate);
  endtask

  task automatic change_rate(input int to, input string name, output real took);
    bit locked;
    write_register(RATE, to == 31 ? 1 : 0);
    wait_relock(timeout_us, locked, took);
    if (locked) $display("relock_us_%s = %0.3f", name, took);
    else begin
      $display("model: no lock within %0.1f us of the change %s", took, name);
      took = 1e9;
    end
    wait_us(1.0);
  endtask

  task automatic relock();
    bit locked;
    real took, first, back, again, stale, stale_pct, worst;
    int other;
    if (!$value$plusargs("stale_pct=%f", stale_pct)) stale_pct = 2.0;
    other = rate == 32 ? 31 : 32;
    $display("model: change of N from %0d, figures from the real-number model", rate);
    reset_logic();
    write_register(RATE, rate == 31 ? 1 : 0);
    write_register(CTRL, ENABLE | START);
    wait_lock(timeout_us, locked, took);
    if (!locked) begin
      $display("model: no lock within %0.1f us of enable", took);
      return;
    end
    $display("lock_us = %0.3f", took);
    wait_us(1.0);
    print_codes($sformatf("cal_n%0d", rate));

    // first change calibrates the other rate, then stored codes both ways
    change_rate(other, $sformatf("%0d_to_%0d_uncalibrated", rate, other), first);
    print_codes($sformatf("cal_n%0d", other));
    change_rate(rate, $sformatf("%0d_to_%0d", other, rate), back);
    print_codes($sformatf("%0d_to_%0d", other, rate));
    change_rate(other, $sformatf("%0d_to_%0d", rate, other), again);
    print_codes($sformatf("%0d_to_%0d", rate, other));

    // stored codes made stale by a shift of the whole table
    dut.shift_table(stale_pct / 100.0);
    $display("model: vco table shifted by %0.2f %%", stale_pct);
    wait_us(2.0);
    change_rate(rate, $sformatf("%0d_to_%0d_stale", other, rate), stale);
    worst = back > again ? back : again;
    worst = stale > worst ? stale : worst;
    if (worst < 1e9) $display("relock_us = %0.3f", worst);
    print_lock_state(rate);
  endtask

  task automatic step();
    int band, code, cycles;
    real v, step_ps;
    if (!$value$plusargs("band=%d", band)) $fatal(1, "model: the step scenario needs +band");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "model: the step scenario needs +code");
    if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 200.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 220;
    if (!$value$plusargs("vctrl=%f", v)) begin
      wait (dut.vdd > 0.0);
      v = dut.vco.control_for(band, rate * dut.fref);
    end
    $display("model: phase step of %0.1f ps at N = %0d, band %0d, code %0d, vctrl %0.4f V, real-number model",
             step_ps, rate, band, code, v);
    reset_logic();
    write_register(RATE, rate == 31 ? 1 : 0);
    write_register(BAND, band);
    write_register(PUMP, code);
    write_register(CTRL, ENABLE | START | MANUAL);
    while (dut.loopen !== 1'b1 && now_us() < 50.0) @(negedge clk_logic);
    if (dut.loopen !== 1'b1) begin
      $display("model: the loop did not close in manual mode");
      return;
    end
    dut.preset_loop(v, step_ps * 1e-12);
    wait (dut.preset_requested == 0);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(dut.divider_edge_seen);
      $display("error %0d %0.4f", cycle, dut.phase_error(dut.divider_edge_time()) * 1e12);
    end
  endtask

  // Cold start at a moved reference, then the die moved to each end of the temperature range
  task automatic sweep();
    bit locked;
    real took, target, ends [0:1];
    int band, ramp, count;
    string name;
    if (!$value$plusargs("ramp=%d", ramp)) ramp = 1;
    wait (dut.vdd > 0.0);
    $display("model: sweep start at N = %0d, reference %0.4f MHz, real-number model", rate, dut.fref * 1e-6);
    reset_logic();
    write_register(RATE, rate == 31 ? 1 : 0);
    write_register(CTRL, ENABLE | START);
    wait_lock(timeout_us, locked, took);
    $display("locked = %0d", locked);
    if (locked) $display("lock_us = %0.3f", took);
    else $display("model: no lock within %0.1f us of enable", took);
    wait_us(2.0);
    print_lock_state(rate);
    if (ramp == 0) return;
    if (!dut.has_temperature) $fatal(1, "model: the ramp needs a temp_c line");
    if (!locked) begin
      $display("ramp_unlocked = 1");
      return;
    end
    read_register(BAND, band);

    // ends of the range that have a table, the colder first
    count = dut.vco.far_tables;
    for (int i = 0; i < count; i++) ends[i] = dut.vco.far_temperature[i];
    if (count == 2 && ends[1] < ends[0]) begin
      target = ends[0];
      ends[0] = ends[1];
      ends[1] = target;
    end
    $display("model: die moved at %0.3f C/us from %0.1f C, pump, filter and detector at the corner's values",
             RAMP_C_PER_S * 1e-6, dut.vco.temperature);
    for (int i = 0; i < count; i++) begin
      target = ends[i];
      if (target < 0.0) name = $sformatf("m%0d", $rtoi(-target + 0.5));
      else name = $sformatf("p%0d", $rtoi(target + 0.5));
      if (!dut.vco.has_far_curve(band & 15, target)) begin
        $display("model: band %0d has no vco_far curve toward %0.1f C", band & 15, target);
        $display("ramp_missing_%s = 1", name);
        continue;
      end
      dut.start_ramp(target, RAMP_C_PER_S);
      while (dut.vco.temperature != target) wait_us(1.0);
      wait_us(RAMP_HOLD_US);
      dut.stop_ramp();
      $display("ramp_losses_%s = %0d", name, dut.ramp_losses);
      $display("ramp_outside_%s = %0d", name, dut.ramp_outside);
      $display("ramp_headroom_mv_%s = %0.2f", name, dut.ramp_headroom * 1e3);
      $display("ramp_vctrl_min_v_%s = %0.4f", name, dut.ramp_vctrl_min);
      $display("ramp_vctrl_max_v_%s = %0.4f", name, dut.ramp_vctrl_max);
      $display("ramp_lock_end_%s = %0d", name, lock === 1'b1);
    end
  endtask

  // VCO table at one band, control voltage and temperature
  task automatic table_point();
    int band;
    real v, temp_c;
    if (!$value$plusargs("band=%d", band)) $fatal(1, "model: the table scenario needs +band");
    if (!$value$plusargs("vctrl=%f", v)) $fatal(1, "model: the table scenario needs +vctrl");
    wait (dut.vdd > 0.0);
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = dut.vco.corner_temperature;
    dut.vco.set_temperature(temp_c);
    $display("frequency_hz = %0.9e", dut.vco.frequency(band, v));
  endtask

  // Bandwidth and phase margin of given numbers, against hand figures
  task automatic loop_check();
    real icp_ua, kv_mhz, bandwidth, margin;
    int ratio;
    if (!$value$plusargs("icp_ua=%f", icp_ua)) $fatal(1, "model: the loop scenario needs +icp_ua");
    if (!$value$plusargs("kv_mhz=%f", kv_mhz)) $fatal(1, "model: the loop scenario needs +kv_mhz");
    if (!$value$plusargs("n=%d", ratio)) ratio = rate;
    wait (dut.vdd > 0.0);
    dut.loop_figures(icp_ua * 1e-6, kv_mhz * 1e6, ratio, bandwidth, margin);
    $display("model: loop equation at %0.1f uA x %0.1f MHz/V, N = %0d", icp_ua, kv_mhz, ratio);
    $display("bw_mhz = %0.4f", bandwidth * 1e-6);
    $display("pm_deg = %0.2f", margin);
  endtask

  initial begin
    rst_n = 0;
    reg_write = 0;
    reg_addr = 0;
    reg_wdata = 0;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "cold";
    if (!$value$plusargs("rate=%d", rate)) rate = 32;
    if (!$value$plusargs("timeout_us=%d", timeout_us)) timeout_us = 150;
    if (rate != 32 && rate != 31) $fatal(1, "model: +rate must be 32 or 31");
    if (scenario == "cold") cold();
    else if (scenario == "relock") relock();
    else if (scenario == "step") step();
    else if (scenario == "loop") loop_check();
    else if (scenario == "sweep") sweep();
    else if (scenario == "table") table_point();
    else $fatal(1, "model: unknown scenario '%s'", scenario);
    dut.report();
    $finish;
  end
endmodule
