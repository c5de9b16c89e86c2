`timescale 1ps/1fs
// Loop filter on vctrl
module loop_filter_model;
  real resistance, c1, c2, total, series;
  real v_min, v_max, tap_tau;
  real v1, v2;

  // present drive
  real current, tap_target;
  bit tap_on;

  // vctrl from the last update: v2(s) = offset + ramp s + decay exp(-s / tau)
  real offset, ramp, decay, tau;

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    current = 0.0;
    tap_on = 0;
  end

  task configure(input real r, input real cap1, input real cap2, input real vmin, input real vmax,
                           input real ttau);
    resistance = r;
    c1 = cap1;
    c2 = cap2;
    total = c1 + c2;
    series = c1 * c2 / total;
    v_min = vmin;
    v_max = vmax;
    tap_tau = ttau;
    drive(0.0, 0, 0.0);
  endtask

  // Pump current in, or vctrl pulled to a tap
  task drive(input real pump_current, input bit tap, input real target);
    real mean, settled;
    current = pump_current;
    tap_on = tap;
    tap_target = target;
    if (tap_on) begin
      offset = tap_target;
      ramp = 0.0;
      decay = v2 - tap_target;
      tau = tap_tau;
    end else begin
      // charge ramps with the current, the voltage across R settles with R Cs
      mean = (c1 * v1 + c2 * v2) / total;
      settled = current * resistance * c1 / total;
      offset = mean + c1 / total * settled;
      ramp = current / total;
      decay = c1 / total * (v2 - v1 - settled);
      tau = resistance * series;
    end
  endtask

  function real vctrl_at(input real s);
    return offset + ramp * s + decay * $exp(-s / tau);
  endfunction

  task advance(input real s);
    real mean, difference, settled, c1_tau, coupled, free;
    if (s <= 0.0) return;
    if (tap_on) begin
      // C1 follows the driven vctrl through R
      c1_tau = resistance * c1;
      if (tap_tau == c1_tau) c1_tau = c1_tau * (1.0 + 1e-9);
      coupled = decay * tap_tau / (tap_tau - c1_tau);
      free = v1 - tap_target - coupled;
      v1 = tap_target + free * $exp(-s / c1_tau) + coupled * $exp(-s / tap_tau);
      v2 = vctrl_at(s);
    end else begin
      mean = (c1 * v1 + c2 * v2) / total + current * s / total;
      settled = current * resistance * c1 / total;
      difference = settled + (v2 - v1 - settled) * $exp(-s / tau);
      v2 = mean + c1 / total * difference;
      v1 = mean - c2 / total * difference;
    end

    // pump compliance
    if (v2 > v_max) v2 = v_max;
    if (v2 < v_min) v2 = v_min;
    drive(current, tap_on, tap_target);
  endtask

  // A charge that lands on vctrl at once, such as the pump's net charge at the end of a pulse
  task inject(input real charge);
    if (tap_on) return;
    v2 += charge / c2;
    if (v2 > v_max) v2 = v_max;
    if (v2 < v_min) v2 = v_min;
    drive(current, tap_on, tap_target);
  endtask

  task preset(input real v);
    v1 = v;
    v2 = v;
    drive(current, tap_on, tap_target);
  endtask
endmodule
