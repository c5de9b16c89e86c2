`timescale 1ps/1fs
// PLL model around the logic
module pll_model (
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       clk_logic
);
  localparam real NEVER = 1e30;
  localparam real SAME_TIME = 1e-19;
  localparam real PI = 3.141592653589793;
  localparam int LOSS_WINDOW_CYCLES = 64;

  logic divhalf, lockwin_out;
  logic b0, b1, b2, b3, c0, c1, c2, c3, p0, p1, p2, p3, s0, s1, en, loopen, tap0, tap1;

  laoclockgen_logic logic_core (
    .clk_logic(clk_logic), .rst_n(rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .lock(lock), .divhalf(divhalf), .lockwin(lockwin_out),
    .b0(b0), .b1(b1), .b2(b2), .b3(b3), .c0(c0), .c1(c1), .c2(c2), .c3(c3),
    .p0(p0), .p1(p1), .p2(p2), .p3(p3), .s0(s0), .s1(s1),
    .en(en), .loopen(loopen), .tap0(tap0), .tap1(tap1)
  );

  vco_model vco ();
  loop_filter_model filter ();
  pfd_model pfd ();
  charge_pump_model pump ();
  divider_model divider (.divhalf(divhalf));

  // Parameters
  real vdd, fref, resistance, c1_f, c2_f, vctrl_min, vctrl_max, tap_tau, overlap, lockwin_width;
  real divider_delay, refbuf_delay, vco_start, reference_period;
  real pump_offset, pump_turn_on, pump_turn_on_tau;
  real tap_voltage [0:3];
  string parameter_file;
  bit has_temperature;

  // Present state, times in seconds
  real t_now, t_ref, t_start;
  real last_reference, next_reference;
  bit running, enabled;
  int band, code, ratio, tap;
  bit loop_closed;
  int resets_seen;

  // Requests from the testbench, applied at the next event
  bit preset_requested, shift_requested;
  real preset_vctrl, preset_step, shift_share;

  // Faults that the testbench can set: a pump that delivers no charge, a lock window held low
  bit pump_held, lockwin_held;

  // Temperature ramp: the VCO table follows the die, the other blocks keep the corner's values
  bit ramping, ramp_lock_before;
  real ramp_target, ramp_step;
  int ramp_losses, ramp_outside;
  real ramp_headroom, ramp_vctrl_min, ramp_vctrl_max;

  // Assertions
  int assertions;
  bit lock_before;
  int cycles_outside;
  int quiet_cycles, cycles_since_slip, cycles_since_ratio_change;
  int last_band, last_code, last_ratio;
  bit last_loop_closed;

  event divider_edge_seen;

  // lockwin follows each reference edge by the window, as its sampling flip-flop does
  bit lockwin_next;
  event lockwin_due;

  always @(lockwin_due) begin
    /* verilator lint_off ZERODLY */
    #(lockwin_width * 1e12);
    /* verilator lint_on ZERODLY */
    lockwin_out = lockwin_next && !lockwin_held;
  end

  task automatic fail(input string message);
    assertions++;
    $display("model: assertion at %0.3f us: %s", t_now * 1e6, message);
  endtask

  function automatic real tanh_of(input real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  // Parameter file
  function automatic string required_item(input int index);
    case (index)
      0: return "vdd";
      1: return "fref_hz";
      2: return "filter_r_ohm";
      3: return "filter_c1_f";
      4: return "vctrl_c_f";
      5: return "vctrl_min_v";
      6: return "vctrl_max_v";
      7: return "tap_tau_s";
      8: return "pfd_overlap_s";
      9: return "lockwin_s";
      10: return "divider_delay_s";
      11: return "refbuf_delay_s";
      12: return "vco_start_s";
      13: return "vco";
      14: return "pump_offset_s";
      15: return "pump_turn_on_s";
      16: return "pump_turn_on_tau_s";
      default: return "icp";
    endcase
  endfunction

  task automatic read_parameters();
    int handle, fields, band_number, code_number, found;
    string line, key, label, rest;
    real first, second, third, scale;
    bit seen [0:17];

    for (int i = 0; i < 18; i++) seen[i] = 0;

    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "model: no +params=PATH given");
    handle = $fopen(parameter_file, "r");
    if (handle == 0) $fatal(1, "model: cannot open %s", parameter_file);
    for (int i = 0; i < 4; i++) tap_voltage[i] = -1.0;
    while ($fgets(line, handle) > 0) begin
      key = "";
      if ($sscanf(line, "%s", key) < 1 || key.len() == 0 || key[0] == "#") continue;
      for (int i = 0; i < 18; i++) if (required_item(i) == key) seen[i] = 1;
      if (key == "vco") begin
        fields = $sscanf(line, "%s %d %f %f", key, band_number, first, second);
        if (fields != 4) $fatal(1, "model: garbled line '%s'", line);
        vco.add_point(band_number, first, second);
      end else if (key == "vco_far") begin
        fields = $sscanf(line, "%s %f %d %f %f", key, third, band_number, first, second);
        if (fields != 5 || $sscanf(line, "%s %s %s %s %s %s", label, label, label, label, label, rest) == 6)
          $fatal(1, "model: garbled line '%s'", line);
        vco.add_far_point(third, band_number, first, second);
      end else if (key == "icp") begin
        fields = $sscanf(line, "%s %d %f %f", key, code_number, first, second);
        if (fields != 4 || code_number < 0 || code_number > 15) $fatal(1, "model: garbled line '%s'", line);
        pump.set_code(code_number, first, second);
      end else if (key == "tap_v") begin
        fields = $sscanf(line, "%s %s %f", key, label, first);
        if (fields != 3) $fatal(1, "model: garbled line '%s'", line);
        if (label == "lo") tap_voltage[1] = first;
        else if (label == "mid") tap_voltage[2] = first;
        else if (label == "hi") tap_voltage[3] = first;
        else $fatal(1, "model: unknown tap '%s'", label);
      end else begin
        fields = $sscanf(line, "%s %f", key, first);
        if (fields != 2) $fatal(1, "model: garbled line '%s'", line);
        if (key == "vdd") vdd = first;
        else if (key == "fref_hz") fref = first;
        else if (key == "filter_r_ohm") resistance = first;
        else if (key == "filter_c1_f") c1_f = first;
        else if (key == "vctrl_c_f") c2_f = first;
        else if (key == "vctrl_min_v") vctrl_min = first;
        else if (key == "vctrl_max_v") vctrl_max = first;
        else if (key == "tap_tau_s") tap_tau = first;
        else if (key == "pfd_overlap_s") overlap = first;
        else if (key == "lockwin_s") lockwin_width = first;
        else if (key == "divider_delay_s") divider_delay = first;
        else if (key == "refbuf_delay_s") refbuf_delay = first;
        else if (key == "vco_start_s") vco_start = first;
        else if (key == "pump_offset_s") pump_offset = first;
        else if (key == "pump_turn_on_s") pump_turn_on = first;
        else if (key == "pump_turn_on_tau_s") pump_turn_on_tau = first;
        else if (key == "temp_c") begin
          vco.corner_temperature = first;
          has_temperature = 1;
        end else $fatal(1, "model: unknown parameter '%s'", key);
      end
    end
    $fclose(handle);

    // check that every item is there
    for (int i = 0; i < 18; i++)
      if (!seen[i]) $fatal(1, "model: %s missing from %s", required_item(i), parameter_file);
    for (int i = 1; i < 4; i++) if (tap_voltage[i] < 0.0) $fatal(1, "model: a tap_v line is missing");
    if (!pump.complete()) $fatal(1, "model: icp lines must give codes 0 to 15");
    if (pump_turn_on_tau <= 0.0) $fatal(1, "model: pump_turn_on_tau_s must be positive");
    vco.complete(vctrl_min, vctrl_max);
    if (vco.table_errors > 0) $fatal(1, "model: the vco table is incomplete");
    if (vco.far_tables > 0 && !has_temperature) $fatal(1, "model: vco_far lines need a temp_c line");
    vco.temperature = vco.corner_temperature;

    // a reference moved by a share stands for a VCO table moved the other way
    if ($value$plusargs("ref_scale=%f", scale)) begin
      if (!(scale > 0.9 && scale < 1.1)) $fatal(1, "model: +ref_scale=%g is not near 1", scale);
      fref = fref * scale;
    end
    reference_period = 1.0 / fref;
    filter.configure(resistance, c1_f, c2_f, vctrl_min, vctrl_max, tap_tau);
    pfd.configure(overlap, lockwin_width);
    divider.delay = divider_delay;
    $display("model: parameters from %s", parameter_file);
  endtask

  // Logic outputs, read just after each rising clock edge
  task automatic read_controls();
    bit enable_now;
    enable_now = en === 1'b1;
    band = int'({b3, b2, b1, b0});
    code = int'({c3, c2, c1, c0});
    ratio = divider.ratio_of({p3, p2, p1, p0}, {s1, s0});
    tap = enable_now ? int'({tap1, tap0}) : 0;
    loop_closed = loopen === 1'b1;
    if (enable_now && !enabled) t_start = t_now + vco_start;
    if (!enable_now) begin
      running = 0;
      t_start = NEVER;
    end
    enabled = enable_now;
    drive_filter();
  endtask

  task automatic drive_filter();
    filter.drive(loop_closed && !pump_held ? pump.current(pfd.up_q, pfd.dn_q, code) : 0.0, tap != 0,
                 tap_voltage[tap]);
  endtask

  task automatic check_controls();
    if (ratio != last_ratio) cycles_since_ratio_change = 0;
    if (loop_closed && last_loop_closed && (band != last_band || code != last_code) &&
        cycles_since_ratio_change > 4)
      fail($sformatf("band or code changed with the loop closed (band %0d to %0d, code %0d to %0d)",
                     last_band, band, last_code, code));
    if (lock === 1'b1 && !loop_closed) fail("lock is high with the loop open");
    if (loop_closed && tap != 0) fail("a tap drives vctrl with the loop closed");
    if (lock === 1'b1 && !lock_before) begin
      if (lockwin_out === 1'b1 || quiet_cycles < 64)
        fail($sformatf("lock declared %0d reference cycles after lockwin fired", quiet_cycles));
      if (cycles_since_slip < 256)
        fail($sformatf("lock declared %0d reference cycles after a cycle slip", cycles_since_slip));
    end
    lock_before = lock === 1'b1;
    last_band = band;
    last_code = code;
    last_ratio = ratio;
    last_loop_closed = loop_closed;
  endtask

  task automatic reference_edge();
    pfd.sample(t_now);
    lockwin_next = pfd.lockwin;
    -> lockwin_due;
    if (pfd.lockwin) quiet_cycles = 0;
    pfd.input_edge(t_now, 1);
    clk_logic = ~clk_logic;
    last_reference = t_now;
    t_ref = t_now + reference_period;
    next_reference = t_ref;
    quiet_cycles++;
    cycles_since_slip++;
    cycles_since_ratio_change++;

    // vctrl inside its range while locked, once the lock detector's 64-cycle window has had
    // time to see a disturbance
    if (lock === 1'b1 && (filter.v2 < 0.25 || filter.v2 > vdd - 0.25)) begin
      cycles_outside++;
      if (cycles_outside == LOSS_WINDOW_CYCLES)
        fail($sformatf("vctrl %0.3f V outside 0.25 V to vdd - 0.25 V in lock for %0d reference cycles",
                       filter.v2, LOSS_WINDOW_CYCLES));
    end else cycles_outside = 0;
    if (ramping) ramp_cycle();
  endtask

  // One reference cycle of a temperature ramp: count lock losses and cycles with vctrl outside
  // 0.25 V to vdd - 0.25 V, then move the die one step
  task automatic ramp_cycle();
    real headroom;
    if (ramp_lock_before && lock !== 1'b1) ramp_losses++;
    ramp_lock_before = lock === 1'b1;
    if (filter.v2 < 0.25 || filter.v2 > vdd - 0.25) ramp_outside++;
    headroom = filter.v2 - 0.25 < vdd - 0.25 - filter.v2 ? filter.v2 - 0.25 : vdd - 0.25 - filter.v2;
    if (headroom < ramp_headroom) ramp_headroom = headroom;
    if (filter.v2 < ramp_vctrl_min) ramp_vctrl_min = filter.v2;
    if (filter.v2 > ramp_vctrl_max) ramp_vctrl_max = filter.v2;
    if (vco.temperature == ramp_target) return;
    if (ramp_target > vco.temperature)
      vco.set_temperature(vco.temperature + ramp_step < ramp_target ? vco.temperature + ramp_step : ramp_target);
    else vco.set_temperature(vco.temperature - ramp_step > ramp_target ? vco.temperature - ramp_step : ramp_target);
  endtask

  task automatic apply_requests();
    if (shift_requested) begin
      vco.shift(shift_share);
      shift_requested = 0;
    end
    if (preset_requested) begin
      real edge_time, crossing_time;
      filter.preset(preset_vctrl);
      pfd.clear();
      running = 1;
      t_start = NEVER;
      edge_time = t_ref + preset_step;
      crossing_time = edge_time - divider_delay;
      if (crossing_time <= t_now) crossing_time += reference_period;
      divider.restart(ratio, vco.frequency(band, preset_vctrl) * (crossing_time - t_now));
      preset_requested = 0;
    end
  endtask

  // Event loop: the VCO phase, vctrl and C1 are solved exactly between events
  initial begin
    real t_other, t_next, t_cross, span, total, after, s, ignored;
    bit crossed, edge_now, exact_piece, clock_edge;

    clk_logic = 0;
    lockwin_out = 0;
    assertions = 0;
    preset_requested = 0;
    shift_requested = 0;
    pump_held = 0;
    lockwin_held = 0;
    ramping = 0;
    has_temperature = 0;
    read_parameters();
    t_now = 0.0;
    t_ref = 0.25 * reference_period + refbuf_delay;
    next_reference = t_ref;
    last_reference = -NEVER;
    t_start = NEVER;
    running = 0;
    enabled = 0;
    quiet_cycles = 0;
    cycles_since_slip = 0;
    cycles_since_ratio_change = 0;
    cycles_outside = 0;
    lock_before = 0;
    last_band = 0;
    last_code = 0;
    last_ratio = 0;
    last_loop_closed = 0;
    resets_seen = 0;
    read_controls();

    forever begin
      t_other = t_ref < t_start ? t_ref : t_start;
      if (divider.queued > 0 && divider.pending[0] < t_other) t_other = divider.pending[0];
      if (loop_closed && pfd.resetting && pfd.reset_end < t_other) t_other = pfd.reset_end;

      // next VCO count boundary, and its div edge when that comes first
      t_next = t_other;
      crossed = 0;
      edge_now = 0;
      if (running) begin
        vco.follow(filter.offset, filter.ramp, filter.decay, filter.tau);
        span = t_other - t_now;
        total = vco.cycles_fast(band, span);
        exact_piece = total >= 0.0;
        if (!exact_piece) vco.walk(band, 0.0, span, -1.0, total, s);
        if (total >= divider.remaining) begin
          crossed = 1;
          if (exact_piece) s = vco.crossing_fast(divider.remaining);
          else vco.walk(band, 0.0, span, divider.remaining, after, s);
          t_cross = t_now + s;
          if (s + divider_delay < span) begin
            t_next = t_cross + divider_delay;
            edge_now = 1;
            if (exact_piece) after = vco.cycles_on_present_piece(s, s + divider_delay);
            else vco.walk(band, s, s + divider_delay, -1.0, after, ignored);
          end else after = total - divider.remaining;
        end else divider.remaining -= total;
      end

      /* verilator lint_off ZERODLY */
      #(t_next * 1e12 > $realtime ? t_next * 1e12 - $realtime : 0.0);
      /* verilator lint_on ZERODLY */
      filter.advance(t_next - t_now);
      t_now = t_next;

      // events due now
      if (crossed) begin
        if (ratio != 8 && ratio != 31 && ratio != 32) fail($sformatf("divider ratio %0d", ratio));
        divider.count_done(ratio > 0 ? ratio : 1, after);
        if (!edge_now) divider.queue_edge(t_cross + divider_delay);
      end
      clock_edge = t_ref <= t_now + SAME_TIME;
      if (clock_edge) reference_edge();
      if (edge_now || (divider.queued > 0 && divider.pending[0] <= t_now + SAME_TIME)) begin
        if (edge_now) divider.emit_edge(t_now);
        else divider.emit_queued_edge();
        pfd.input_edge(t_now, 0);
        -> divider_edge_seen;
      end
      if (pfd.resetting && pfd.reset_end <= t_now + SAME_TIME) pfd.release_reset();

      // the pump's charge beyond its DC currents lands as each comparison ends: a net charge at
      // zero lag, and the extra current of a pulse's first picoseconds, which saturates
      while (resets_seen < pfd.resets) begin
        resets_seen++;
        if (loop_closed && !pump_held) filter.inject(pump.mean(code) * (pump_offset +
                                       pump_turn_on * tanh_of(pfd.last_lag / pump_turn_on_tau)));
      end
      if (pfd.slipped) begin
        cycles_since_slip = 0;
        pfd.slipped = 0;
      end
      if (t_start <= t_now + SAME_TIME) begin
        running = 1;
        t_start = NEVER;
        divider.restart(ratio > 0 ? ratio : 1, ratio > 0 ? ratio : 1);
      end
      apply_requests();

      // let the logic answer a rising clock edge before reading it
      if (clock_edge && clk_logic) begin
        #0.001;
        read_controls();
        check_controls();
      end else drive_filter();
    end
  end

  // Testbench access
  task automatic preset_loop(input real v, input real step_s);
    preset_vctrl = v;
    preset_step = step_s;
    preset_requested = 1;
  endtask

  task automatic shift_table(input real share);
    shift_share = share;
    shift_requested = 1;
  endtask

  // Move the die toward TARGET_C at RATE (C/s), counting from the next reference edge
  task automatic start_ramp(input real target_c, input real rate);
    ramp_target = target_c;
    ramp_step = rate * reference_period;
    ramp_losses = 0;
    ramp_outside = 0;
    ramp_headroom = 1e30;
    ramp_vctrl_min = 1e30;
    ramp_vctrl_max = -1e30;
    ramp_lock_before = lock === 1'b1;
    ramping = 1;
  endtask

  task automatic stop_ramp();
    ramping = 0;
  endtask

  task automatic hold_pump(input bit on);
    pump_held = on;
  endtask

  task automatic hold_lockwin(input bit on);
    lockwin_held = on;
    if (on) lockwin_out = 0;
  endtask

  function automatic real vctrl();
    return filter.v2;
  endfunction

  function automatic real divider_edge_time();
    return divider.last_edge;
  endfunction

  // Divider edge minus the nearest reference edge at the PFD
  function automatic real phase_error(input real edge_time);
    real from_last, from_next;
    from_last = edge_time - last_reference;
    from_next = edge_time - next_reference;
    return (from_last < 0.0 ? -from_last : from_last) <= (from_next < 0.0 ? -from_next : from_next) ?
           from_last : from_next;
  endfunction

  // Open-loop gain of the trimmed loop, with half a reference period of sampling delay
  function automatic real loop_gain(input real omega, input real icp, input real kv_hz, input int n);
    real series, total;
    total = c1_f + c2_f;
    series = c1_f * c2_f / total;
    return icp * kv_hz * $sqrt(1.0 + (omega * resistance * c1_f) ** 2) /
           (n * omega * omega * total * $sqrt(1.0 + (omega * resistance * series) ** 2));
  endfunction

  task automatic loop_figures(input real icp, input real kv_hz, input int n, output real bandwidth_hz,
                              output real margin_deg);
    real low, high, middle, omega, series;
    low = $ln(2.0 * PI * 1e3);
    high = $ln(2.0 * PI * 1e10);
    for (int i = 0; i < 200; i++) begin
      middle = 0.5 * (low + high);
      if (loop_gain($exp(middle), icp, kv_hz, n) > 1.0) low = middle;
      else high = middle;
    end
    omega = $exp(0.5 * (low + high));
    series = c1_f * c2_f / (c1_f + c2_f);
    bandwidth_hz = omega / (2.0 * PI);
    margin_deg = ($atan(omega * resistance * c1_f) - $atan(omega * resistance * series) -
                  omega * reference_period / 2.0) * 180.0 / PI;
  endtask

  // Charge per second of lag near zero lag, over the DC current: 1 + turn-on charge / its span
  function automatic real pulse_gain();
    return 1.0 + pump_turn_on / pump_turn_on_tau;
  endfunction

  task automatic report();
    $display("assertions = %0d", assertions);
  endtask
endmodule
