// laoclockgen logic top
`timescale 1ns / 1ps

module laoclockgen_logic (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       lock,
  input  logic       divhalf,
  input  logic       lockwin,
  output logic       b0, b1, b2, b3,
  output logic       c0, c1, c2, c3,
  output logic       p0, p1, p2, p3, s0, s1,
  output logic       en,
  output logic       loopen,
  output logic       tap0, tap1
);

  logic        rst_logic_n;
  logic        lockwin_rise;
  logic        lockwin_fall_stage;
  logic        lockwin_fall;
  logic        lockwin_fall_sync;

  logic        enable;
  logic        start;
  logic        auto_relock;
  logic        manual;
  logic        rate;
  logic        band_long;
  logic        trim_long;
  logic [3:0]  band_manual;
  logic [3:0]  pump_manual;

  logic [12:0] count;
  logic [12:0] count_held;
  logic        count_load;
  logic        window;
  logic        detect_clear;
  logic        quiet;
  logic        slipping;

  logic [3:0]  band;
  logic [3:0]  code;
  logic        calibrating;
  logic        rate_active;
  logic        powered;
  logic        closed;
  logic [1:0]  tap;
  logic        loss_of_lock;
  logic        cal_done;
  logic        cal_fail;
  logic        busy;
  logic [15:0] kvcount;

  logic [3:0]  divide_p;
  logic [1:0]  divide_s;

  laoclockgen_reset_sync u_reset (
    .clk        (clk_logic),
    .rst_n      (rst_n),
    .rst_sync_n (rst_logic_n)
  );

  // Sample lockwin on both clock edges, since each edge of clk_logic ends one reference cycle
  laoclockgen_sync u_lockwin (
    .clk   (clk_logic),
    .rst_n (rst_logic_n),
    .d     (lockwin),
    .q     (lockwin_rise)
  );

  always_ff @(negedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n)
      {lockwin_fall, lockwin_fall_stage} <= 2'b00;
    else
      {lockwin_fall, lockwin_fall_stage} <= {lockwin_fall_stage, lockwin};

  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n)
      lockwin_fall_sync <= 1'b0;
    else
      lockwin_fall_sync <= lockwin_fall;

  laoclockgen_registers u_registers (
    .clk          (clk_logic),
    .rst_n        (rst_logic_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_write    (reg_write),
    .reg_rdata    (reg_rdata),
    .enable       (enable),
    .start        (start),
    .auto_relock  (auto_relock),
    .manual       (manual),
    .rate         (rate),
    .band_long    (band_long),
    .trim_long    (trim_long),
    .band_manual  (band_manual),
    .pump_manual  (pump_manual),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .busy         (busy),
    .band         (band),
    .code         (code),
    .kvcount      (kvcount)
  );

  // The count stops with the window and is static for the four read cycles, so it crosses
  // without a synchroniser into a holding register loaded in the last of them. The flow's SDC
  // bounds its path to one logic period and drops its hold check.
  laoclockgen_freq_counter u_counter (
    .divhalf (divhalf),
    .rst_n   (rst_n),
    .window  (window),
    .count   (count)
  );

  laoclockgen_count_hold u_count_hold (
    .clk   (clk_logic),
    .rst_n (rst_logic_n),
    .load  (count_load),
    .count (count),
    .held  (count_held)
  );

  laoclockgen_lock_detect u_lock_detect (
    .clk      (clk_logic),
    .rst_n    (rst_logic_n),
    .clear    (detect_clear),
    .lockwin  ({lockwin_fall_sync, lockwin_rise}),
    .quiet    (quiet),
    .slipping (slipping)
  );

  laoclockgen_sequencer u_sequencer (
    .clk          (clk_logic),
    .rst_n        (rst_logic_n),
    .enable       (enable),
    .start        (start),
    .auto_relock  (auto_relock),
    .manual       (manual),
    .rate         (rate),
    .band_long    (band_long),
    .trim_long    (trim_long),
    .band_manual  (band_manual),
    .pump_manual  (pump_manual),
    .count_held   (count_held),
    .count_load   (count_load),
    .quiet        (quiet),
    .slipping     (slipping),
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

  // Divider setting, N = 4P + S
  always_comb
    if (calibrating)
      {divide_p, divide_s} = {4'd2, 2'd0};
    else if (rate_active)
      {divide_p, divide_s} = {4'd7, 2'd3};
    else
      {divide_p, divide_s} = {4'd8, 2'd0};

  // Register the block controls so they switch together
  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) begin
      {b3, b2, b1, b0} <= 4'd8;
      {c3, c2, c1, c0} <= 4'd0;
      {p3, p2, p1, p0} <= 4'd0;
      {s1, s0}         <= 2'd0;
      en               <= 1'b0;
      loopen           <= 1'b0;
      {tap1, tap0}     <= 2'd0;
    end else begin
      {b3, b2, b1, b0} <= band;
      {c3, c2, c1, c0} <= code;
      {p3, p2, p1, p0} <= divide_p;
      {s1, s0}         <= divide_s;
      en               <= powered;
      loopen           <= closed;
      {tap1, tap0}     <= tap;
    end

endmodule
