`timescale 1ps/1fs
// Band table and phase of the VCO
module vco_model;
  localparam int BANDS = 16;
  localparam int MOST_POINTS = 9;
  localparam int FAR_TABLES = 2;

  real point_v [0:BANDS-1][0:MOST_POINTS-1];
  real point_f [0:BANDS-1][0:MOST_POINTS-1];
  int points [0:BANDS-1];
  real v_low, v_high;
  int table_errors;

  // tables at the ends of the temperature range, and the corner's own table they blend with
  real base_f [0:BANDS-1][0:MOST_POINTS-1];
  real far_temperature [0:FAR_TABLES-1];
  real far_v [0:FAR_TABLES-1][0:BANDS-1][0:MOST_POINTS-1];
  real far_f [0:FAR_TABLES-1][0:BANDS-1][0:MOST_POINTS-1];
  int far_points [0:FAR_TABLES-1][0:BANDS-1];
  int far_tables;
  real corner_temperature, temperature;

  // linear piece in use: f = piece_base + piece_gain v for v inside piece_low..piece_high
  int piece_band;
  real offset, ramp, decay, tau;
  real piece_low, piece_high, piece_base, piece_gain;

  initial begin
    for (int band = 0; band < BANDS; band++) points[band] = 0;
    for (int far = 0; far < FAR_TABLES; far++)
      for (int band = 0; band < BANDS; band++) far_points[far][band] = 0;
    far_tables = 0;
    table_errors = 0;
    piece_band = -1;
  end

  task add_point(input int band, input real v, input real f);
    if (band < 0 || band >= BANDS || points[band] >= MOST_POINTS || f <= 0.0) begin
      $display("model: bad vco line, band %0d at %g V, %g Hz", band, v, f);
      table_errors++;
      return;
    end
    point_v[band][points[band]] = v;
    point_f[band][points[band]] = f;
    points[band]++;
  endtask

  task add_far_point(input real temp_c, input int band, input real v, input real f);
    int far;
    far = -1;
    for (int i = 0; i < far_tables; i++) if (far_temperature[i] == temp_c) far = i;
    if (far < 0 && far_tables < FAR_TABLES) begin
      far = far_tables;
      far_temperature[far] = temp_c;
      far_tables++;
    end
    if (far < 0 || band < 0 || band >= BANDS || far_points[far][band] >= MOST_POINTS || f <= 0.0) begin
      $display("model: bad vco_far line, %g C, band %0d at %g V, %g Hz", temp_c, band, v, f);
      table_errors++;
      return;
    end
    far_v[far][band][far_points[far][band]] = v;
    far_f[far][band][far_points[far][band]] = f;
    far_points[far][band]++;
  endtask

  // Sort each band, and give one-point bands the shape of the nearest full band
  task complete(input real vmin, input real vmax);
    int shape, j;
    real v, f, scale;
    v_low = vmin;
    v_high = vmax;
    for (int band = 0; band < BANDS; band++) begin
      if (points[band] == 0) begin
        $display("model: band %0d has no vco line", band);
        table_errors++;
      end
      for (int i = 1; i < points[band]; i++) begin
        v = point_v[band][i];
        f = point_f[band][i];
        for (j = i - 1; j >= 0 && point_v[band][j] > v; j--) begin
          point_v[band][j + 1] = point_v[band][j];
          point_f[band][j + 1] = point_f[band][j];
        end
        point_v[band][j + 1] = v;
        point_f[band][j + 1] = f;
      end
    end
    for (int band = 0; band < BANDS; band++) begin
      if (points[band] != 1) continue;
      shape = -1;
      for (int distance = 1; distance < BANDS && shape < 0; distance++) begin
        if (band - distance >= 0 && points[band - distance] > 1) shape = band - distance;
        else if (band + distance < BANDS && points[band + distance] > 1) shape = band + distance;
      end
      if (shape < 0) begin
        $display("model: no band has more than one vco point to lend its shape");
        table_errors++;
        return;
      end
      scale = point_f[band][0] / frequency(shape, point_v[band][0]);
      for (int i = 0; i < points[shape]; i++) begin
        point_v[band][i] = point_v[shape][i];
        point_f[band][i] = point_f[shape][i] * scale;
      end
      points[band] = -points[shape];
    end
    for (int band = 0; band < BANDS; band++) if (points[band] < 0) points[band] = -points[band];
    for (int band = 0; band < BANDS; band++)
      for (int i = 0; i < points[band]; i++) base_f[band][i] = point_f[band][i];

    // far tables rise with vctrl, in their own order
    for (int far = 0; far < far_tables; far++)
      for (int band = 0; band < BANDS; band++) begin
        if (far_points[far][band] == 1) begin
          $display("model: band %0d has one vco_far point at %g C", band, far_temperature[far]);
          table_errors++;
        end
        for (int i = 1; i < far_points[far][band]; i++) begin
          v = far_v[far][band][i];
          f = far_f[far][band][i];
          for (j = i - 1; j >= 0 && far_v[far][band][j] > v; j--) begin
            far_v[far][band][j + 1] = far_v[far][band][j];
            far_f[far][band][j + 1] = far_f[far][band][j];
          end
          far_v[far][band][j + 1] = v;
          far_f[far][band][j + 1] = f;
        end
      end
  endtask

  // Far table on the side of TEMP_C from the corner's temperature, or -1
  function int far_table_toward(input real temp_c);
    for (int far = 0; far < far_tables; far++)
      if ((far_temperature[far] - corner_temperature) * (temp_c - corner_temperature) > 0.0) return far;
    return -1;
  endfunction

  function bit has_far_curve(input int band, input real temp_c);
    int far;
    far = far_table_toward(temp_c);
    return far >= 0 && far_points[far][band] > 1;
  endfunction

  // Far table's frequency at V, flat beyond its ends
  function real far_frequency(input int far, input int band, input real v);
    int last;
    last = far_points[far][band] - 1;
    if (v <= far_v[far][band][0]) return far_f[far][band][0];
    if (v >= far_v[far][band][last]) return far_f[far][band][last];
    for (int i = 0; i < last; i++)
      if (v < far_v[far][band][i + 1])
        return far_f[far][band][i] + (far_f[far][band][i + 1] - far_f[far][band][i]) *
               (v - far_v[far][band][i]) / (far_v[far][band][i + 1] - far_v[far][band][i]);
    return far_f[far][band][last];
  endfunction

  // Blend each band's table linearly in temperature between the corner's and the far table;
  // a band without a far table on that side keeps the corner's
  task set_temperature(input real temp_c);
    int far;
    real share;
    temperature = temp_c;
    far = far_table_toward(temp_c);
    share = far < 0 ? 0.0 : (temp_c - corner_temperature) / (far_temperature[far] - corner_temperature);
    for (int band = 0; band < BANDS; band++)
      for (int i = 0; i < points[band]; i++)
        point_f[band][i] = far < 0 || far_points[far][band] < 2 ? base_f[band][i] :
                           base_f[band][i] + share * (far_frequency(far, band, point_v[band][i]) - base_f[band][i]);
    piece_band = -1;
  endtask

  // Move every band by a share, as a drift or a stale calibration would
  task shift(input real share);
    for (int band = 0; band < BANDS; band++) begin
      for (int i = 0; i < points[band]; i++) begin
        point_f[band][i] = point_f[band][i] * (1.0 + share);
        base_f[band][i] = base_f[band][i] * (1.0 + share);
      end
      for (int far = 0; far < far_tables; far++)
        for (int i = 0; i < far_points[far][band]; i++) far_f[far][band][i] = far_f[far][band][i] * (1.0 + share);
    end
    piece_band = -1;
  endtask

  function real frequency(input int band, input real v);
    int last;
    real ve;
    last = points[band] - 1;
    ve = v < v_low ? v_low : (v > v_high ? v_high : v);
    if (ve <= point_v[band][0]) return point_f[band][0];
    if (ve >= point_v[band][last]) return point_f[band][last];
    for (int i = 0; i < last; i++)
      if (ve < point_v[band][i + 1])
        return point_f[band][i] + (point_f[band][i + 1] - point_f[band][i]) * (ve - point_v[band][i]) /
               (point_v[band][i + 1] - point_v[band][i]);
    return point_f[band][last];
  endfunction

  // Gain at V, the segment slopes interpolated between segment centres
  function real gain(input int band, input real v);
    int last;
    real centre [0:MOST_POINTS-2];
    real slope [0:MOST_POINTS-2];
    last = points[band] - 1;
    if (last < 1) return 0.0;
    for (int i = 0; i < last; i++) begin
      centre[i] = 0.5 * (point_v[band][i] + point_v[band][i + 1]);
      slope[i] = (point_f[band][i + 1] - point_f[band][i]) / (point_v[band][i + 1] - point_v[band][i]);
    end
    if (v <= centre[0]) return slope[0];
    if (v >= centre[last - 1]) return slope[last - 1];
    for (int i = 0; i < last - 1; i++)
      if (v < centre[i + 1])
        return slope[i] + (slope[i + 1] - slope[i]) * (v - centre[i]) / (centre[i + 1] - centre[i]);
    return slope[last - 1];
  endfunction

  // Linear piece of the curve that holds V: 0 and points are the flat ends
  function int piece(input int band, input real v);
    int last;
    real lower, upper;
    last = points[band] - 1;
    lower = point_v[band][0] > v_low ? point_v[band][0] : v_low;
    upper = point_v[band][last] < v_high ? point_v[band][last] : v_high;
    if (v <= lower) return 0;
    if (v >= upper) return last + 1;
    for (int i = 0; i < last; i++) if (v < point_v[band][i + 1]) return i + 1;
    return last + 1;
  endfunction

  function real piece_slope(input int band, input int id);
    if (id == 0 || id >= points[band]) return 0.0;
    return (point_f[band][id] - point_f[band][id - 1]) / (point_v[band][id] - point_v[band][id - 1]);
  endfunction

  task follow(input real new_offset, input real new_ramp, input real new_decay, input real new_tau);
    offset = new_offset;
    ramp = new_ramp;
    decay = new_decay;
    tau = new_tau;
  endtask

  function real control(input real s);
    return offset + ramp * s + decay * $exp(-s / tau);
  endfunction

  function real control_integral(input real s);
    return offset * s + 0.5 * ramp * s * s + decay * tau * (1.0 - $exp(-s / tau));
  endfunction

  function bit turns_inside(input real s0, input real s1);
    real ratio, s;
    if (ramp == 0.0 || decay == 0.0) return 0;
    ratio = ramp * tau / decay;
    if (ratio <= 0.0 || ratio >= 1.0) return 0;
    s = -tau * $ln(ratio);
    return s > s0 && s < s1;
  endfunction

  function real turn_time();
    return -tau * $ln(ramp * tau / decay);
  endfunction

  function void select_piece(input int band, input real v);
    int id, last;
    real lower, upper;
    last = points[band] - 1;
    lower = point_v[band][0] > v_low ? point_v[band][0] : v_low;
    upper = point_v[band][last] < v_high ? point_v[band][last] : v_high;
    id = piece(band, v);
    if (id == 0) begin
      piece_low = -1e30;
      piece_high = lower;
    end else if (id > last) begin
      piece_low = upper;
      piece_high = 1e30;
    end else begin
      piece_low = point_v[band][id - 1] > lower ? point_v[band][id - 1] : lower;
      piece_high = point_v[band][id] < upper ? point_v[band][id] : upper;
    end
    piece_band = band;
    piece_gain = piece_slope(band, id);
    piece_base = frequency(band, v) - piece_gain * v;
  endfunction

  function bit inside_piece(input real v);
    return v >= piece_low && v <= piece_high;
  endfunction

  // Cycles over (0, SPAN) when vctrl stays on the present piece, else -1
  function real cycles_fast(input int band, input real span);
    real start, e, finish, turn;
    start = offset + decay;
    if (band != piece_band || !inside_piece(start)) select_piece(band, start);
    e = $exp(-span / tau);
    finish = offset + ramp * span + decay * e;
    if (!inside_piece(finish)) return -1.0;
    if (ramp != 0.0 && decay != 0.0 && turns_inside(0.0, span)) begin
      turn = turn_time();
      if (!inside_piece(offset + ramp * turn + decay * $exp(-turn / tau))) return -1.0;
    end
    return piece_base * span + piece_gain * (offset * span + 0.5 * ramp * span * span + decay * tau * (1.0 - e));
  endfunction

  function real cycles_on_present_piece(input real s0, input real s1);
    return piece_base * (s1 - s0) + piece_gain * (control_integral(s1) - control_integral(s0));
  endfunction

  // Time at which TARGET cycles have passed, on the piece that cycles_fast accepted
  function real crossing_fast(input real target);
    real s, e, error;
    s = target / (piece_base + piece_gain * (offset + decay));
    for (int iteration = 0; iteration < 20; iteration++) begin
      e = $exp(-s / tau);
      error = piece_base * s + piece_gain * (offset * s + 0.5 * ramp * s * s + decay * tau * (1.0 - e)) - target;
      s = s - error / (piece_base + piece_gain * (offset + ramp * s + decay * e));
      if (error < 1e-9 && error > -1e-9) break;
    end
    return s;
  endfunction

  // Time in (S0, S1) at which the monotonic vctrl reaches LEVEL
  function real time_at_level(input real s0, input real s1, input real level);
    real low, high, middle;
    bit rising;
    rising = control(s1) > control(s0);
    low = s0;
    high = s1;
    for (int i = 0; i < 50; i++) begin
      middle = 0.5 * (low + high);
      if ((control(middle) < level) == rising) low = middle;
      else high = middle;
    end
    return high;
  endfunction

  // Cycles over (S0, S1) of a monotonic stretch, piece by piece, or the time TARGET of them have passed
  task walk_monotonic(input int band, input real s0, input real s1, input real target, output real done,
                      output real at);
    real a, b, v_end, step, part, rest, s, error;
    done = 0.0;
    at = -1.0;
    a = s0;
    v_end = control(s1);
    step = v_end >= control(s0) ? 1e-12 : -1e-12;
    for (int count = 0; count < 40 && a < s1; count++) begin
      select_piece(band, control(a) + step);
      if (v_end >= piece_low && v_end <= piece_high) b = s1;
      else b = time_at_level(a, s1, step > 0.0 ? piece_high : piece_low);
      part = cycles_on_present_piece(a, b);
      if (target >= 0.0 && done + part >= target) begin
        // Newton on this piece
        rest = target - done;
        s = a + rest / (piece_base + piece_gain * control(a));
        for (int iteration = 0; iteration < 20; iteration++) begin
          if (s < a) s = a;
          if (s > b) s = b;
          error = cycles_on_present_piece(a, s) - rest;
          if (error < 1e-9 && error > -1e-9) break;
          s = s - error / (piece_base + piece_gain * control(s));
        end
        at = s;
        done = target;
        return;
      end
      done += part;
      a = b;
    end
  endtask

  // Cycles over (S0, S1) anywhere on the curve, split at the turning point of vctrl
  task walk(input int band, input real s0, input real s1, input real target, output real done, output real at);
    real turn, first, more;
    if (turns_inside(s0, s1)) begin
      turn = turn_time();
      walk_monotonic(band, s0, turn, target, first, at);
      if (at >= 0.0) begin
        done = first;
        return;
      end
      walk_monotonic(band, turn, s1, target >= 0.0 ? target - first : -1.0, more, at);
      done = first + more;
    end else walk_monotonic(band, s0, s1, target, done, at);
  endtask

  // Control voltage at which BAND runs at F, by bisection on the rising curve
  function real control_for(input int band, input real f);
    real low, high, middle;
    low = v_low;
    high = v_high;
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      if (frequency(band, middle) < f) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction
endmodule
