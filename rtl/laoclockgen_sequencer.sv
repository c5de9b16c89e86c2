// Start-up and lock sequencer
`timescale 1ns / 1ps

module laoclockgen_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        start,
  input  logic        auto_relock,
  input  logic        manual,
  input  logic        rate,
  input  logic        band_long,
  input  logic        trim_long,
  input  logic [3:0]  band_manual,
  input  logic [3:0]  pump_manual,

  input  logic [12:0] count,
  input  logic        quiet,
  input  logic        slipping,
  output logic        window,
  output logic        detect_clear,

  output logic [3:0]  band,
  output logic [3:0]  code,
  output logic        calibrating,
  output logic        rate_active,
  output logic        powered,
  output logic        closed,
  output logic [1:0]  tap,

  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        busy,
  output logic [15:0] kvcount
);

  // Waits in logic cycles of 12.8 ns
  localparam logic [10:0] POWER_UP_CYCLES = 11'd79;    // 1.0 us
  localparam logic [10:0] MID_CYCLES      = 11'd188;   // 2.4 us
  localparam logic [10:0] TAP_CYCLES      = 11'd63;    // 0.8 us
  localparam logic [10:0] TIMEOUT_CYCLES  = 11'd625;   // 8.0 us
  localparam logic [10:0] READ_CYCLES     = 11'd4;
  localparam logic [10:0] MONITOR_CYCLES  = 11'd128;   // 256 reference cycles

  // The oscillator drifts for some tens of ns after a band switch, so each band window
  // opens about 45 ns after the band pins change.
  localparam logic [10:0] BAND_SETTLE_CYCLES = 11'd4;

  localparam logic [1:0] TAP_OFF = 2'd0;
  localparam logic [1:0] TAP_LO  = 2'd1;
  localparam logic [1:0] TAP_MID = 2'd2;
  localparam logic [1:0] TAP_HI  = 2'd3;

  typedef enum logic [3:0] {
    IDLE,
    POWER_UP,
    ENTER_MID,
    MID_WAIT,
    SEARCH,
    NEAR_OWN,
    NEAR_NEXT,
    TRIM_LO,
    TRIM_HI,
    DIVIDE,
    CLOSE,
    LOCK_WAIT,
    LOCKED,
    RETRY,
    FAIL,
    PARKED
  } state_t;

  typedef enum logic [1:0] {
    SETTLE,
    COUNT,
    READ
  } phase_t;

  state_t      state;
  phase_t      phase;
  logic [10:0] timer;
  logic [10:0] window_cycles;
  logic        measuring;
  logic        watching;
  logic        measured;

  logic [3:0]  trial;
  logic [3:0]  band_kept;
  logic [3:0]  band_found;
  logic [3:0]  band_chosen;
  logic [12:0] count_own;
  logic [12:0] count_lo;
  logic [13:0] difference;
  logic [12:0] error_own;
  logic [12:0] error_next;
  logic [12:0] error_chosen;
  logic [12:0] step;
  logic        keep_own;
  logic        far_from_end;

  logic [5:0]  n_rate;
  logic [12:0] target_band;
  logic [12:0] target_near;
  logic        near_128;

  logic [1:0][3:0] stored_band;
  logic [1:0][3:0] stored_code;
  logic [1:0]      stored_valid;

  logic        manual_run;
  logic        retried;
  logic        attempt_open;
  logic [1:0]  probation;

  logic        trim_start;
  logic        trim_done;
  logic [3:0]  trim_code;
  logic        trim_clipped;

  laoclockgen_trim u_trim (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (trim_start),
    .difference (kvcount[12:0]),
    .rate       (rate_active),
    .trim_long  (trim_long),
    .done       (trim_done),
    .code       (trim_code),
    .clipped    (trim_clipped)
  );

  function automatic logic [12:0] distance(input logic [12:0] a, input logic [12:0] b);
    return a > b ? a - b : b - a;
  endfunction

  // Window lengths and targets
  always_comb begin
    case (state)
      SEARCH:              window_cycles = band_long ? 11'd256 : 11'd128;
      NEAR_OWN, NEAR_NEXT: window_cycles = band_long ? 11'd512 : 11'd256;
      TRIM_LO, TRIM_HI:    window_cycles = trim_long ? 11'd1024 : 11'd512;
      default:             window_cycles = MONITOR_CYCLES;
    endcase

    n_rate      = rate_active ? 6'd31 : 6'd32;
    target_band = band_long ? {2'd0, n_rate, 5'd0} : {3'd0, n_rate, 4'd0};
    target_near = band_long ? {1'd0, n_rate, 6'd0} : {2'd0, n_rate, 5'd0};
  end

  assign watching  = state == CLOSE || state == LOCK_WAIT || state == LOCKED;
  assign measuring = state == SEARCH || state == NEAR_OWN || state == NEAR_NEXT
                     || state == TRIM_LO || state == TRIM_HI || state == LOCKED;
  assign measured  = measuring && phase == READ && timer == 11'd0;

  // Band decisions
  // A count at or above the target means the band is fast enough, and a higher band is
  // slower, so the trial bit is kept.
  always_comb begin
    band_kept = count >= target_band ? band : band & ~trial;

    error_own    = distance(count_own, target_near);
    error_next   = distance(count, target_near);
    keep_own     = error_own <= error_next;
    band_chosen  = keep_own ? band_found : band;
    error_chosen = keep_own ? error_own : error_next;
    step         = distance(count_own, count);
    far_from_end = (band_chosen == 4'd0 || band_chosen == 4'd15)
                   && {error_chosen, 1'b0} > {1'b0, step};
  end

  assign difference = {1'b0, count} - {1'b0, count_lo};
  assign near_128   = count >= 13'd127 && count <= 13'd129;

  // Busy stays high until the two windows after a declaration have passed, so that a
  // host which waits for busy to fall reads the outcome of the attempt.
  assign busy = !(state == IDLE || state == LOCK_WAIT || state == LOCKED || state == PARKED)
                || attempt_open;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      phase        <= SETTLE;
      timer        <= 11'd0;
      window       <= 1'b0;
      detect_clear <= 1'b1;
      band         <= 4'd0;
      code         <= 4'd0;
      calibrating  <= 1'b0;
      rate_active  <= 1'b0;
      powered      <= 1'b0;
      closed       <= 1'b0;
      tap          <= TAP_OFF;
      trial        <= 4'd0;
      band_found   <= 4'd0;
      count_own    <= 13'd0;
      count_lo     <= 13'd0;
      kvcount      <= 16'd0;
      stored_band  <= '0;
      stored_code  <= '0;
      stored_valid <= 2'd0;
      manual_run   <= 1'b0;
      retried      <= 1'b0;
      attempt_open <= 1'b0;
      probation    <= 2'd0;
      trim_start   <= 1'b0;
      lock         <= 1'b0;
      loss_of_lock <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      detect_clear <= 1'b1;
      trim_start   <= 1'b0;

      // Step the counting window
      if (measuring) begin
        if (timer != 11'd0)
          timer <= timer - 11'd1;
        else if (phase == SETTLE) begin
          window <= 1'b1;
          timer  <= window_cycles - 11'd1;
          phase  <= COUNT;
        end else if (phase == COUNT) begin
          window <= 1'b0;
          timer  <= READ_CYCLES - 11'd1;
          phase  <= READ;
        end
      end

      // Follow BAND and PUMP while a manual start holds the loop
      if (manual_run && watching) begin
        band <= band_manual;
        code <= pump_manual;
      end

      if (!enable) begin
        // Stop everything
        state        <= IDLE;
        powered      <= 1'b0;
        closed       <= 1'b0;
        tap          <= TAP_OFF;
        calibrating  <= 1'b0;
        window       <= 1'b0;
        lock         <= 1'b0;
        attempt_open <= 1'b0;
        manual_run   <= 1'b0;
        rate_active  <= rate;
      end else if (start) begin
        // Start from the beginning
        // The power-up wait is skipped whenever en is already high, which also holds for
        // a retry and for an auto_relock restart.
        loss_of_lock <= 1'b0;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
        retried      <= 1'b0;
        lock         <= 1'b0;
        window       <= 1'b0;
        attempt_open <= 1'b0;
        manual_run   <= manual;
        rate_active  <= rate;
        if (!powered) begin
          powered     <= 1'b1;
          closed      <= 1'b0;
          tap         <= TAP_OFF;
          calibrating <= 1'b0;
          timer       <= POWER_UP_CYCLES - 11'd1;
          state       <= POWER_UP;
        end else if (manual)
          state <= CLOSE;
        else
          state <= ENTER_MID;
      end else if (rate != rate_active && state != IDLE && state != POWER_UP) begin
        // Change N, with the stored codes of the new rate if it has them
        // A change during calibration restarts it for the new rate. Before the first start
        // the write only sets RATE.
        rate_active <= rate;
        window      <= 1'b0;
        lock        <= 1'b0;
        retried     <= 1'b0;
        cal_fail    <= 1'b0;
        if (manual_run) begin
          attempt_open <= 1'b0;
          state        <= CLOSE;
        end else if (stored_valid[rate]) begin
          band         <= stored_band[rate];
          code         <= stored_code[rate];
          cal_done     <= 1'b1;
          attempt_open <= 1'b1;
          state        <= CLOSE;
        end else begin
          attempt_open <= 1'b0;
          state        <= ENTER_MID;
        end
      end else
        case (state)
          IDLE:
            rate_active <= rate;

          POWER_UP: begin
            rate_active <= rate;
            if (timer != 11'd0)
              timer <= timer - 11'd1;
            else if (manual_run)
              state <= CLOSE;
            else
              state <= ENTER_MID;
          end

          ENTER_MID: begin
            closed       <= 1'b0;
            tap          <= TAP_MID;
            calibrating  <= 1'b1;
            window       <= 1'b0;
            lock         <= 1'b0;
            cal_done     <= 1'b0;
            attempt_open <= 1'b0;
            timer        <= MID_CYCLES - 11'd1;
            state        <= MID_WAIT;
          end

          MID_WAIT:
            if (timer == 11'd0) begin
              band  <= 4'b1000;
              trial <= 4'b1000;
              phase <= SETTLE;
              timer <= BAND_SETTLE_CYCLES - 11'd1;
              state <= SEARCH;
            end else
              timer <= timer - 11'd1;

          SEARCH:
            if (measured) begin
              if (trial[0]) begin
                band  <= band_kept;
                state <= NEAR_OWN;
              end else
                band <= band_kept | (trial >> 1);
              trial <= trial >> 1;
              phase <= SETTLE;
              timer <= BAND_SETTLE_CYCLES - 11'd1;
            end

          NEAR_OWN:
            if (measured) begin
              count_own  <= count;
              band_found <= band;
              band       <= band == 4'd15 ? 4'd14 : band + 4'd1;
              phase      <= SETTLE;
              timer      <= BAND_SETTLE_CYCLES - 11'd1;
              state      <= NEAR_NEXT;
            end

          // Band and trim failures set cal_fail at once, since a retry would measure the same
          NEAR_NEXT:
            if (measured) begin
              band <= band_chosen;
              if (far_from_end)
                state <= FAIL;
              else begin
                tap   <= TAP_LO;
                phase <= SETTLE;
                timer <= TAP_CYCLES - 11'd1;
                state <= TRIM_LO;
              end
            end

          TRIM_LO:
            if (measured) begin
              count_lo <= count;
              tap      <= TAP_HI;
              phase    <= SETTLE;
              timer    <= TAP_CYCLES - 11'd1;
              state    <= TRIM_HI;
            end

          TRIM_HI:
            if (measured) begin
              kvcount <= {{2{difference[13]}}, difference};
              if (difference[13] || difference == 14'd0)
                state <= FAIL;
              else begin
                trim_start <= 1'b1;
                state      <= DIVIDE;
              end
            end

          DIVIDE:
            if (trim_done) begin
              code <= trim_code;
              if (trim_clipped)
                state <= FAIL;
              else begin
                stored_band[rate_active]  <= band;
                stored_code[rate_active]  <= trim_code;
                stored_valid[rate_active] <= 1'b1;
                cal_done                  <= 1'b1;
                attempt_open              <= 1'b1;
                state                     <= CLOSE;
              end
            end

          // Close the loop at the N of the rate
          CLOSE: begin
            closed      <= 1'b1;
            tap         <= TAP_OFF;
            calibrating <= 1'b0;
            window      <= 1'b0;
            lock        <= 1'b0;
            timer       <= TIMEOUT_CYCLES - 11'd1;
            state       <= LOCK_WAIT;
          end

          // The detector clears a cycle after a loss, and until then quiet still holds from
          // before it, so quiet is taken only once detect_clear has fallen.
          LOCK_WAIT: begin
            detect_clear <= 1'b0;
            if (quiet && !detect_clear) begin
              lock      <= 1'b1;
              probation <= attempt_open ? 2'd2 : 2'd0;
              phase     <= SETTLE;
              timer     <= 11'd0;
              state     <= LOCKED;
            end else if (attempt_open) begin
              if (timer == 11'd0)
                state <= RETRY;
              else
                timer <= timer - 11'd1;
            end
          end

          // A loss within two windows of the declaration fails the attempt
          // Without auto_relock the loop stays closed after a loss, and lock can be declared
          // again while loss_of_lock stays set until the next start.
          LOCKED: begin
            detect_clear <= 1'b0;
            if (slipping || (measured && !near_128)) begin
              lock         <= 1'b0;
              loss_of_lock <= 1'b1;
              window       <= 1'b0;
              if (probation != 2'd0)
                state <= RETRY;
              else if (auto_relock && !manual_run) begin
                retried  <= 1'b0;
                cal_fail <= 1'b0;
                state    <= ENTER_MID;
              end else begin
                detect_clear <= 1'b1;
                timer        <= 11'd0;
                state        <= LOCK_WAIT;
              end
            end else if (measured) begin
              phase <= SETTLE;
              timer <= 11'd0;
              if (probation != 2'd0) begin
                probation <= probation - 2'd1;
                if (probation == 2'd1)
                  attempt_open <= 1'b0;
              end
            end
          end

          RETRY: begin
            lock <= 1'b0;
            if (retried)
              state <= FAIL;
            else begin
              retried <= 1'b1;
              state   <= ENTER_MID;
            end
          end

          // Park with the loop open and vctrl held at the mid tap
          FAIL: begin
            cal_fail                  <= 1'b1;
            cal_done                  <= 1'b0;
            stored_valid[rate_active] <= 1'b0;
            closed                    <= 1'b0;
            tap                       <= TAP_MID;
            calibrating               <= 1'b0;
            window                    <= 1'b0;
            lock                      <= 1'b0;
            attempt_open              <= 1'b0;
            state                     <= PARKED;
          end

          PARKED: ;

          default: state <= IDLE;
        endcase
    end

endmodule
