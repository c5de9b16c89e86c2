`timescale 1ps/1fs
// Phase-frequency detector with reset overlap and lock window
module pfd_model;
  real overlap, window;
  bit up_q, dn_q, resetting;
  real reset_end, pulse_start, up_start, dn_start, last_lag;
  bit wide, slipped, lockwin;
  int resets;

  initial begin
    resets = 0;
    clear();
  end

  task configure(input real reset_overlap, input real lock_window);
    overlap = reset_overlap;
    window = lock_window;
  endtask

  task clear();
    up_q = 0;
    dn_q = 0;
    resetting = 0;
    wide = 0;
    slipped = 0;
    lockwin = 0;
    reset_end = 0.0;
    pulse_start = 0.0;
    up_start = 0.0;
    dn_start = 0.0;
    last_lag = 0.0;
  endtask

  // An edge that arrives while the flip-flops are held in reset is lost
  task input_edge(input real t, input bit from_reference);
    if (resetting && t >= reset_end) release_reset();
    if (resetting) return;
    if (!up_q && !dn_q) pulse_start = t;
    if (from_reference) begin
      if (up_q) slipped = 1;
      else up_start = t;
      up_q = 1;
    end else begin
      if (dn_q) slipped = 1;
      else dn_start = t;
      dn_q = 1;
    end
    if (up_q && dn_q) begin
      // lag of the divider behind the reference in this comparison
      last_lag = dn_start - up_start;
      resetting = 1;
      reset_end = t + overlap;
      if (reset_end - pulse_start > window) wide = 1;
    end
  endtask

  task release_reset();
    resets++;
    up_q = 0;
    dn_q = 0;
    resetting = 0;
  endtask

  // Set lockwin for this cycle if UP or DN has been high longer than the window
  task sample(input real t);
    if (resetting && t >= reset_end) release_reset();
    lockwin = wide || ((up_q || dn_q) && !resetting && t - pulse_start > window);
    wide = 0;
  endtask
endmodule
