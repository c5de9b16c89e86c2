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

  input  logic [12:0] count_held,
  output logic        count_load,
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

  // Reach of a band beyond a tap, in 32nds of its count difference from mid to that tap. The
  // curves flatten towards the ends of the control range. The share is 0.72 to 0.90 below the
  // lo tap and 0.23 to 0.57 above the hi tap in records model_typical, model_slow, model_fast
  // and model_ss_cold_low_extracted, the least on the cold crossing. The share above is taken
  // at 10/32, inside that spread, because 7/32 turned a slow part with 7 MHz to spare into
  // cal_fail (record sweep_slow_share7). The one below only weighs the two bands against each
  // other, since the check after the trim judges a band below mid on its own.
  localparam int SHARE_BELOW = 24;
  localparam int SHARE_ABOVE = 10;

  // Reach below the lo tap after the trim, in 32nds of the difference between the trim's two
  // counts, which is 0.41 to 0.46 of it in the same records. A mid count of the search is four
  // times coarser than a trim count, so this check leaves it out.
  localparam int SPAN_BELOW = 12;

  // Room left for the temperature drift, in 32nds of a count of a 512-cycle window (4.88 MHz).
  // The far tables of records model_slow, model_fast and model_typical move a band by up to
  // 21 MHz up at 0.25 V (slow to -40 C, fast to 125 C) and 11 MHz down at vdd - 0.25 V
  // (typical to -40 C), so 22 and 12 MHz are kept.
  localparam int ROOM_BELOW = 144;
  localparam int ROOM_ABOVE = 79;

  // Error of a margin at the neighbour compare, one count at the tap and one at mid, in the
  // same 32nds. The compare gives up only on a band that is out of reach by more than this,
  // and the check after the trim, on finer counts, has the last word.
  localparam int ERROR_BELOW = 32 + 3 * SHARE_BELOW;
  localparam int ERROR_ABOVE = 32 + 3 * SHARE_ABOVE;

  // Counts of a reach held as 32nds, with the sign
  typedef logic signed [23:0] reach_t;

  localparam logic [1:0] TAP_OFF = 2'd0;
  localparam logic [1:0] TAP_LO  = 2'd1;
  localparam logic [1:0] TAP_MID = 2'd2;
  localparam logic [1:0] TAP_HI  = 2'd3;

  typedef enum logic [4:0] {
    IDLE,
    POWER_UP,
    ENTER_MID,
    MID_WAIT,
    SEARCH,
    NEAR_SLOW,
    NEAR_FAST,
    CHOOSE,
    TRIM_LO,
    TRIM_HI,
    DIVIDE,
    CLOSE,
    LOCK_WAIT,
    LOCKED,
    LOST,
    RETRY,
    FAIL,
    PARKED
  } state_t;

  typedef enum logic [2:0] {
    SETTLE,
    COUNT,
    READ,
    SUM,
    DONE
  } phase_t;

  state_t      state;
  phase_t      phase;
  logic [10:0] timer;
  logic [10:0] window_cycles;
  logic        measuring;
  logic        watching;
  logic        measured;

  // Band search and neighbour compare
  logic [3:0]  trial;
  logic [3:0]  band_kept;
  logic        fast_enough;
  logic [3:0]  band_fast;
  logic [3:0]  band_slow;
  logic        have_fast;
  logic        have_slow;
  logic [3:0]  band_fast_next;
  logic [3:0]  band_slow_next;
  logic        have_fast_next;
  logic        have_slow_next;
  logic [12:0] count_fast_mid;
  logic [12:0] count_slow_mid;
  reach_t      margin_fast;
  reach_t      margin_slow;
  logic        keep_fast;
  logic        within_reach;
  logic        chose_fast;

  // Trim and the reach after it
  logic [12:0] count_lo;
  logic [13:0] difference;
  reach_t      margin_trim;

  // Margin of the count just read
  logic        reach_below;
  logic [12:0] reach_tap;
  reach_t      reach_other;
  logic [12:0] reach_target;
  logic [1:0]  reach_share;
  reach_t      reach_room;
  reach_t      reach_step;
  reach_t      reach_spread;
  reach_t      reach_extra;
  reach_t      reach_sum;
  reach_t      reach_sum_held;
  reach_t      margin;

  logic [5:0]  n_rate;
  logic [12:0] target_band;
  logic [12:0] target_near;
  logic [12:0] target_trim;
  logic [1:0]  mid_to_trim;
  logic        near_128;

  logic [1:0][3:0] stored_band;
  logic [1:0][3:0] stored_code;
  logic [1:0]      stored_valid;

  logic        manual_run;
  logic        retried;
  logic [1:0]  relocks;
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

  function automatic reach_t widen(input logic [12:0] value);
    return reach_t'({1'b0, value});
  endfunction

  // Window lengths and targets
  // A search window is half a neighbour window, and a trim window is 2 to 8 search windows.
  always_comb begin
    case (state)
      SEARCH:               window_cycles = band_long ? 11'd256 : 11'd128;
      NEAR_SLOW, NEAR_FAST: window_cycles = band_long ? 11'd512 : 11'd256;
      TRIM_LO, TRIM_HI:     window_cycles = trim_long ? 11'd1024 : 11'd512;
      default:              window_cycles = MONITOR_CYCLES;
    endcase

    n_rate      = rate_active ? 6'd31 : 6'd32;
    target_band = band_long ? {2'd0, n_rate, 5'd0} : {3'd0, n_rate, 4'd0};
    target_near = band_long ? {1'd0, n_rate, 6'd0} : {2'd0, n_rate, 5'd0};
    target_trim = trim_long ? {n_rate, 7'd0} : {1'd0, n_rate, 6'd0};
    mid_to_trim = 2'd2 + {1'b0, trim_long} - {1'b0, band_long};
  end

  assign watching   = state == CLOSE || state == LOCK_WAIT || state == LOCKED || state == LOST;
  assign measuring  = state == SEARCH || state == NEAR_SLOW || state == NEAR_FAST
                      || state == TRIM_LO || state == TRIM_HI || state == LOCKED;
  assign count_load = measuring && phase == READ && timer == 11'd0;
  assign measured   = measuring && phase == DONE;

  // Band search
  // A count at or above the target means the band is fast enough, and a higher band is
  // slower, so the trial bit is kept. The last kept trial counts the band the search ends on
  // and the last rejected one the next slower band, so both mid counts come from the search.
  always_comb begin
    fast_enough    = count_held >= target_band;
    band_kept      = fast_enough ? band : band & ~trial;
    have_fast_next = have_fast || fast_enough;
    have_slow_next = have_slow || !fast_enough;
    band_fast_next = fast_enough ? band : band_fast;
    band_slow_next = fast_enough ? band_slow : band;
  end

  // Reach margins
  // Each margin is taken as its tap count is read: the slower band's at the hi tap, the faster
  // band's at the lo tap, and the chosen band's at the trim's hi tap. One sum serves them all,
  // 32 (tap - target) + share (tap - other) less the room, negated below mid. The other count is
  // the band's mid count, or for the trim below mid its hi count with lo as the tap.
  always_comb begin
    reach_below  = state == NEAR_FAST || (state == TRIM_HI && chose_fast);
    reach_tap    = state == TRIM_HI && chose_fast ? count_lo : count_held;
    reach_target = state == TRIM_HI ? target_trim : target_near;
    case (state)
      NEAR_SLOW: begin
        reach_other = widen(count_slow_mid) <<< 1;
        reach_share = 2'd0;
        reach_room  = reach_t'(band_long ? 2 * ROOM_ABOVE : ROOM_ABOVE);
      end
      NEAR_FAST: begin
        reach_other = widen(count_fast_mid) <<< 1;
        reach_share = 2'd1;
        reach_room  = reach_t'(band_long ? 2 * ROOM_BELOW : ROOM_BELOW);
      end
      default:
        if (chose_fast) begin
          reach_other = widen(count_held);
          reach_share = 2'd2;
          reach_room  = reach_t'(trim_long ? 4 * ROOM_BELOW : 2 * ROOM_BELOW);
        end else begin
          reach_other = widen(count_slow_mid) <<< mid_to_trim;
          reach_share = 2'd0;
          reach_room  = reach_t'(trim_long ? 4 * ROOM_ABOVE : 2 * ROOM_ABOVE);
        end
    endcase

    // Each share is 8 and a power of two or minus one, so every product is a shift
    reach_step   = widen(reach_tap) - widen(reach_target);
    reach_spread = widen(reach_tap) - reach_other;
    case (reach_share)
      2'd0:    reach_extra = reach_t'(SHARE_ABOVE - 8) * reach_spread;
      2'd1:    reach_extra = reach_t'(SHARE_BELOW - 8) * reach_spread;
      default: reach_extra = reach_t'(SPAN_BELOW - 8) * reach_spread;
    endcase
    reach_sum = (reach_step <<< 5) + (reach_spread <<< 3) + reach_extra;
    margin    = (reach_below ? -reach_sum_held : reach_sum_held) - reach_room;
  end

  // Hold the sum for a cycle, so that the long sum and the sign and room after it take a
  // clock period each. The state stays the same across the SUM and DONE phases of a window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reach_sum_held <= '0;
    else
      reach_sum_held <= reach_sum;

  // Neighbour compare
  // Each margin is weighed against its count error, which is about twice as large for the
  // faster band, so a faster band is kept where its margin is at least twice the slower one's.
  always_comb begin
    keep_fast    = have_fast && (!have_slow || margin_fast >= margin_slow <<< 1);
    within_reach = (have_fast && margin_fast > -reach_t'(ERROR_BELOW))
                   || (have_slow && margin_slow > -reach_t'(ERROR_ABOVE));
  end

  assign difference = {1'b0, count_held} - {1'b0, count_lo};
  assign near_128   = count_held >= 13'd127 && count_held <= 13'd129;

  // Busy stays high until the two windows after a declaration have passed, so that a
  // host which waits for busy to fall reads the outcome of the attempt.
  assign busy = !(state == IDLE || state == LOCK_WAIT || state == LOCKED || state == LOST
                  || state == PARKED) || attempt_open;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      phase          <= SETTLE;
      timer          <= 11'd0;
      window         <= 1'b0;
      detect_clear   <= 1'b1;
      band           <= 4'd8;
      code           <= 4'd0;
      calibrating    <= 1'b0;
      rate_active    <= 1'b0;
      powered        <= 1'b0;
      closed         <= 1'b0;
      tap            <= TAP_OFF;
      trial          <= 4'd0;
      band_fast      <= 4'd0;
      band_slow      <= 4'd0;
      have_fast      <= 1'b0;
      have_slow      <= 1'b0;
      count_fast_mid <= 13'd0;
      count_slow_mid <= 13'd0;
      margin_fast    <= '0;
      margin_slow    <= '0;
      margin_trim    <= '0;
      chose_fast     <= 1'b0;
      count_lo       <= 13'd0;
      kvcount        <= 16'd0;
      stored_band    <= '0;
      stored_code    <= '0;
      stored_valid   <= 2'd0;
      manual_run     <= 1'b0;
      retried        <= 1'b0;
      relocks        <= 2'd0;
      attempt_open   <= 1'b0;
      probation      <= 2'd0;
      trim_start     <= 1'b0;
      lock           <= 1'b0;
      loss_of_lock   <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      detect_clear <= 1'b1;
      trim_start   <= 1'b0;

      // Step the counting window
      if (measuring) begin
        if (timer != 11'd0)
          timer <= timer - 11'd1;
        else
          case (phase)
            SETTLE: begin
              window <= 1'b1;
              timer  <= window_cycles - 11'd1;
              phase  <= COUNT;
            end
            COUNT: begin
              window <= 1'b0;
              timer  <= READ_CYCLES - 11'd1;
              phase  <= READ;
            end
            READ:    phase <= SUM;
            SUM:     phase <= DONE;
            default: ;
          endcase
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
        relocks      <= 2'd0;
        lock         <= 1'b0;
        window       <= 1'b0;
        attempt_open <= manual;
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
        relocks     <= 2'd0;
        cal_fail    <= 1'b0;
        if (manual_run) begin
          attempt_open <= 1'b1;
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
              band      <= 4'b1000;
              trial     <= 4'b1000;
              have_fast <= 1'b0;
              have_slow <= 1'b0;
              phase     <= SETTLE;
              timer     <= BAND_SETTLE_CYCLES - 11'd1;
              state     <= SEARCH;
            end else
              timer <= timer - 11'd1;

          // A search that kept no bit has not counted band 0, so it counts it once more. A
          // trial of 0 marks that count.
          SEARCH:
            if (measured) begin
              have_fast <= have_fast_next;
              have_slow <= have_slow_next;
              band_fast <= band_fast_next;
              band_slow <= band_slow_next;
              if (fast_enough)
                count_fast_mid <= count_held;
              else
                count_slow_mid <= count_held;
              phase <= SETTLE;
              trial <= trial >> 1;
              if (trial[0] && !have_fast_next) begin
                band  <= 4'd0;
                timer <= BAND_SETTLE_CYCLES - 11'd1;
              end else if (trial[0] || trial == 4'd0) begin
                timer <= TAP_CYCLES - 11'd1;
                if (have_slow_next) begin
                  band  <= band_slow_next;
                  tap   <= TAP_HI;
                  state <= NEAR_SLOW;
                end else begin
                  band  <= band_fast_next;
                  tap   <= TAP_LO;
                  state <= NEAR_FAST;
                end
              end else begin
                band  <= band_kept | (trial >> 1);
                timer <= BAND_SETTLE_CYCLES - 11'd1;
              end
            end

          NEAR_SLOW:
            if (measured) begin
              margin_slow <= margin;
              if (have_fast) begin
                band  <= band_fast;
                tap   <= TAP_LO;
                phase <= SETTLE;
                timer <= TAP_CYCLES - 11'd1;
                state <= NEAR_FAST;
              end else
                state <= CHOOSE;
            end

          NEAR_FAST:
            if (measured) begin
              margin_fast <= margin;
              state       <= CHOOSE;
            end

          // Band and trim failures set cal_fail at once, since a retry would measure the same
          CHOOSE: begin
            chose_fast <= keep_fast;
            band       <= keep_fast ? band_fast : band_slow;
            if (!within_reach)
              state <= FAIL;
            else begin
              tap   <= TAP_LO;
              phase <= SETTLE;
              timer <= tap == TAP_LO ? BAND_SETTLE_CYCLES - 11'd1 : TAP_CYCLES - 11'd1;
              state <= TRIM_LO;
            end
          end

          TRIM_LO:
            if (measured) begin
              count_lo <= count_held;
              tap      <= TAP_HI;
              phase    <= SETTLE;
              timer    <= TAP_CYCLES - 11'd1;
              state    <= TRIM_HI;
            end

          TRIM_HI:
            if (measured) begin
              margin_trim <= margin;
              kvcount  <= {{2{difference[13]}}, difference};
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
              if (trim_clipped || margin_trim <= 0)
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
              probation <= 2'd2;
              phase     <= SETTLE;
              timer     <= 11'd0;
              state     <= LOCKED;
            end else if (timer == 11'd0)
              state <= RETRY;
            else
              timer <= timer - 11'd1;
          end

          // A loss within two windows of the declaration fails the attempt
          // With auto_relock a later loss restarts the sequence at most twice. Without it the
          // loop stays closed and lock stays low until the next start.
          LOCKED: begin
            detect_clear <= 1'b0;
            if (slipping || (measured && !near_128)) begin
              lock         <= 1'b0;
              loss_of_lock <= 1'b1;
              window       <= 1'b0;
              if (probation != 2'd0)
                state <= RETRY;
              else if (auto_relock && !manual_run) begin
                if (relocks == 2'd2)
                  state <= FAIL;
                else begin
                  relocks <= relocks + 2'd1;
                  retried <= 1'b0;
                  state   <= ENTER_MID;
                end
              end else
                state <= LOST;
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

          LOST: ;

          // A manual start has no calibration to repeat
          RETRY: begin
            lock <= 1'b0;
            if (retried || manual_run)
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
