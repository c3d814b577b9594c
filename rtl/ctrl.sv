// tsuqa start-up sequencer, band search, bandwidth trim and lock detection.
// After reset and the bias settling the loop is held open with vctrl forced to vr_mid.
// A start runs a binary band search on fcnt counts, measures the gain between vr_lo and
// vr_hi (stepping one band once if the target lies outside that range), sets
// the pump code from the gain and releases the loop. Lock and slips are judged from
// differences of fcnt snapshots taken with the gate kept open, against the vwin window,
// and lock also needs windows in which the PFD reported no wide cycle.
module ctrl
  import ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  input  logic        lo,
  input  logic        hi,
  input  logic [13:0] q,
  input  logic        wide,

  output logic        locked,
  output logic        cal_fail,
  output logic        pd,
  output logic [3:0]  band,
  output logic [4:0]  icp,
  output logic        frc,
  output logic [1:0]  fsel,
  output logic [3:0]  p,
  output logic [1:0]  s,
  output logic        gate,
  output logic        clr
);

  logic rst;
  logic lo_sync;
  logic hi_sync;
  logic wide_sync;

  ctrl_reset u_reset (.clk, .rst_n, .rst);
  ctrl_sync u_sync_lo (.clk, .rst, .d(lo), .q(lo_sync));
  ctrl_sync u_sync_hi (.clk, .rst, .d(hi), .q(hi_sync));
  ctrl_sync u_sync_wide (.clk, .rst, .d(wide), .q(wide_sync));

  // registers
  logic        start;
  logic        auto_cal;
  logic        relock_en;
  logic        pd_req;
  logic [4:0]  m;
  logic [3:0]  band_ovr;
  logic [4:0]  pump_ovr;
  logic [2:0]  count_sel;
  logic        lol;
  logic        cal_done;
  logic [1:0]  relocks;
  logic [7:0]  losses;
  logic        losses_clear;
  logic [13:0] count_shown;
  logic [3:0]  search;
  logic        margin_short;
  state_t      state;
  logic [3:0]  state_code;

  assign state_code = state;

  ctrl_regs u_regs (
    .clk, .rst, .addr, .wdata, .we, .rdata,
    .start, .auto_cal, .relock_en, .pd_req, .m, .band_ovr, .pump_ovr, .count_sel,
    .band, .icp, .locked, .lol, .cal_done, .cal_fail, .state(state_code), .relocks, .margin_short, .search,
    .count(count_shown), .losses, .losses_clear
  );

  // fcnt windows
  logic        fc_start;
  logic        fc_clear;
  logic        fc_repeat;
  logic        fc_stop;
  logic [8:0]  fc_len;
  logic        fc_busy;
  logic        fc_done;
  logic        fc_settled;
  logic [13:0] fc_count;

  ctrl_fcnt u_fcnt (
    .clk, .rst, .start(fc_start), .clear(fc_clear), .repeat_run(fc_repeat),
    .stop(fc_stop), .len(fc_len), .q, .gate, .clr, .busy(fc_busy), .done(fc_done),
    .settled(fc_settled), .count(fc_count)
  );

  // trim divider
  logic        div_start;
  logic        div_done;
  logic [16:0] div_dividend;
  logic [16:0] div_divisor;
  logic [16:0] div_quotient;

  ctrl_div #(.WIDTH(17)) u_div (
    .clk, .rst, .start(div_start), .dividend(div_dividend), .divisor(div_divisor),
    .done(div_done), .quotient(div_quotient)
  );

  // divider ratio and count targets
  logic [3:0]  pulses;
  logic [15:0] target_band;
  logic [15:0] target_gain;
  logic [13:0] lock_step;
  logic [15:0] drift_x16;
  logic [15:0] dmin_x16;
  logic [15:0] dmax_x16;

  assign pulses      = m[4:1];
  assign target_band = 16'(W_B) * 16'(pulses);
  assign target_gain = 16'(W_K) * 16'(pulses);
  assign lock_step   = 14'(W_LOCK * pulses);
  assign drift_x16   = 16'(DRIFT_X16) * 16'(pulses);
  assign dmin_x16    = 16'(DCOUNT_MIN_X16) * 16'(pulses);
  assign dmax_x16    = 16'(DCOUNT_MAX_X16) * 16'(pulses);

  // sequencer state
  logic [8:0]  timer;
  logic [2:0]  step;
  logic        start_pending;

  logic [3:0]  code;
  logic [1:0]  trial;
  logic        have_fast;
  logic        have_slow;
  logic [3:0]  fast_code;
  logic [3:0]  slow_code;
  logic [13:0] fast_count;
  logic [13:0] slow_count;
  logic [13:0] trial_count [4];

  logic [13:0] count_lo;
  logic [13:0] count_hi;
  logic        retried;

  logic [13:0] expected;
  logic        first_snap;
  logic [13:0] candidate;
  logic [2:0]  good_windows;
  logic [4:0]  tries;
  logic        window_bad;
  logic [13:0] lock_error;
  logic [13:0] dcount_shown;
  localparam int HOLD_BITS = $clog2(HOLD_WINDOWS);
  logic [HOLD_BITS-1:0] held_windows;
  logic        lock_lost;

  // band search: distance of a count from its target
  logic [15:0] fast_distance;
  logic [15:0] slow_distance;

  assign fast_distance = ({2'b0, fast_count} > target_band) ? {2'b0, fast_count} - target_band
                                                           : target_band - {2'b0, fast_count};
  assign slow_distance = ({2'b0, slow_count} > target_band) ? {2'b0, slow_count} - target_band
                                                           : target_band - {2'b0, slow_count};

  // gain and reach of the band just measured
  logic signed [16:0] dcount;
  logic signed [16:0] margin;
  logic signed [21:0] dcount_x16;
  logic signed [21:0] margin_x16;
  logic               gain_ok;
  logic               margin_ok;
  logic               go_up;

  function automatic logic signed [16:0] reach_margin(input logic [13:0] lo_count,
                                                      input logic [13:0] hi_count,
                                                      input logic [15:0] target);
    logic signed [16:0] below;
    logic signed [16:0] above;
    below = $signed({1'b0, target}) - $signed({3'b0, lo_count});
    above = $signed({3'b0, hi_count}) - $signed({1'b0, target});
    return (below < above) ? below : above;
  endfunction

  assign dcount       = $signed({3'b0, count_hi}) - $signed({3'b0, count_lo});
  assign margin       = reach_margin(count_lo, count_hi, target_gain);
  assign dcount_shown = dcount[13:0];
  assign dcount_x16   = {dcount[16], dcount, 4'b0};
  assign margin_x16   = {margin[16], margin, 4'b0};
  assign gain_ok      = (dcount > 0)
                        && (dcount_x16 >= $signed({6'b0, dmin_x16}))
                        && (dcount_x16 <= $signed({6'b0, dmax_x16}));
  assign margin_ok    = (margin_x16 >= $signed({6'b0, drift_x16}));
  // the target sits nearer vr_lo's count, so the next band down in frequency has more room
  assign go_up        = ($signed({1'b0, target_gain}) - $signed({3'b0, count_lo}))
                        < ($signed({3'b0, count_hi}) - $signed({1'b0, target_gain}));

  // snapshot error against the accumulated expectation, 14-bit wrap
  logic [13:0] snap_error;
  logic [13:0] from_candidate;
  logic [13:0] slip_limit;
  logic        window_good;

  function automatic logic [13:0] magnitude(input logic [13:0] value);
    return value[13] ? (~value + 14'd1) : value;
  endfunction

  assign snap_error     = fc_count - expected;
  assign from_candidate = magnitude(snap_error - candidate);
  assign slip_limit     = {11'd0, pulses[3:1]};
  assign window_good    = fc_settled && !window_bad && !lo_sync && !hi_sync && !wide_sync
                          && from_candidate <= 14'd1;

  // trim: round(K0_X16 M P / (16 dcount)) - 1, clipped to 0..31
  logic [16:0] trim_numerator;
  logic [16:0] trim_dcount;
  logic [4:0]  trim_code;

  // The gain check holds dcount at or under DCOUNT_MAX_X16 P / 16 (112) before the
  // trim starts, so its low 12 bits times 32 fit the divider.
  assign trim_numerator = 17'(K0_X16) * 17'(m) * 17'(pulses);
  assign trim_dcount    = {dcount[11:0], 5'b0};
  assign div_dividend   = (trim_numerator << 1) + (trim_dcount >> 1);
  assign div_divisor    = trim_dcount;
  assign trim_code      = (div_quotient == '0) ? 5'd0
                        : (div_quotient > 17'd32) ? 5'd31
                        : 5'(div_quotient - 17'd1);

  assign count_shown = (count_sel == 3'd4) ? count_lo
                     : (count_sel == 3'd5) ? count_hi
                     : (count_sel == 3'd6) ? dcount_shown
                     : (count_sel == 3'd7) ? lock_error
                     : trial_count[count_sel[1:0]];

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state         <= S_BIAS;
      timer         <= '0;
      step          <= '0;
      start_pending <= 1'b0;
      pd            <= 1'b0;
      band          <= 4'd7;
      icp           <= 5'd24;
      frc           <= 1'b1;
      fsel          <= FSEL_MID;
      p             <= 4'd8;
      s             <= 2'd0;
      locked        <= 1'b0;
      lol           <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      relocks       <= '0;
      fc_start      <= 1'b0;
      fc_clear      <= 1'b0;
      fc_repeat     <= 1'b0;
      fc_stop       <= 1'b0;
      fc_len        <= '0;
      div_start     <= 1'b0;
      code          <= '0;
      search        <= '0;
      trial         <= '0;
      have_fast     <= 1'b0;
      have_slow     <= 1'b0;
      fast_code     <= '0;
      slow_code     <= '0;
      fast_count    <= '0;
      slow_count    <= '0;
      for (int i = 0; i < 4; i++) trial_count[i] <= '0;
      count_lo      <= '0;
      count_hi      <= '0;
      retried       <= 1'b0;
      margin_short  <= 1'b0;
      expected      <= '0;
      first_snap    <= 1'b0;
      candidate     <= '0;
      good_windows  <= '0;
      tries         <= '0;
      window_bad    <= 1'b0;
      lock_error    <= '0;
      held_windows  <= '0;
      lock_lost     <= 1'b0;
    end else begin
      fc_start  <= 1'b0;
      fc_stop   <= 1'b0;
      div_start <= 1'b0;
      lock_lost <= 1'b0;
      p         <= pulses;
      s         <= {1'b0, m[0]};
      pd        <= pd_req;
      if (start) start_pending <= 1'b1;

      if (pd_req) begin
        // power-down: open loop on vr_mid, bias settles again afterwards
        state     <= S_BIAS;
        timer     <= '0;
        frc       <= 1'b1;
        fsel      <= FSEL_MID;
        locked    <= 1'b0;
        fc_repeat <= 1'b0;
        fc_stop   <= 1'b1;
      end else if (start && state != S_BIAS) begin
        // a start restarts the calibration from any state
        start_pending <= 1'b0;
        locked        <= 1'b0;
        lol           <= 1'b0;
        cal_done      <= 1'b0;
        cal_fail      <= 1'b0;
        relocks       <= '0;
        fc_repeat     <= 1'b0;
        fc_stop       <= 1'b1;
        frc           <= 1'b1;
        fsel          <= FSEL_MID;
        timer         <= '0;
        step          <= '0;
        if (auto_cal) begin
          state <= S_BAND;
        end else begin
          band  <= band_ovr;
          icp   <= pump_ovr;
          state <= S_TRIM;
          step  <= 3'd3;
        end
      end else begin
        case (state)
          S_BIAS: begin
            frc  <= 1'b1;
            fsel <= FSEL_MID;
            band <= band_ovr;
            icp  <= pump_ovr;
            if (timer == 9'(T_BIAS - 1)) begin
              timer <= '0;
              state <= S_IDLE;
            end else begin
              timer <= timer + 9'd1;
            end
          end

          // A start written as pd falls comes in S_BIAS and is taken here, so the status
          // is cleared here too. A part woken from S_FAIL would otherwise lock with
          // cal_fail still set.
          S_IDLE: begin
            frc  <= 1'b1;
            fsel <= FSEL_MID;
            if (start_pending) begin
              start_pending <= 1'b0;
              lol           <= 1'b0;
              cal_done      <= 1'b0;
              cal_fail      <= 1'b0;
              relocks       <= '0;
              step          <= '0;
              timer         <= '0;
              if (auto_cal) begin
                state <= S_BAND;
              end else begin
                band  <= band_ovr;
                icp   <= pump_ovr;
                state <= S_TRIM;
                step  <= 3'd3;
              end
            end
          end

          // binary search from the top bit; a higher code is a lower frequency
          S_BAND: begin
            case (step)
              3'd0: begin
                code      <= 4'b1000;
                band      <= 4'b1000;
                trial     <= 2'd0;
                have_fast <= 1'b0;
                have_slow <= 1'b0;
                retried   <= 1'b0;
                margin_short <= 1'b0;
                timer     <= '0;
                frc       <= 1'b1;
                fsel      <= FSEL_MID;
                step      <= 3'd1;
              end
              3'd1: begin
                if (timer == 9'(T_FORCE - 1) && !fc_busy) begin
                  timer    <= '0;
                  fc_start <= 1'b1;
                  fc_clear <= 1'b1;
                  fc_len   <= 9'(W_B / 2);
                  step     <= 3'd2;
                end else if (timer != 9'(T_FORCE - 1)) begin
                  timer <= timer + 9'd1;
                end
              end
              3'd2: begin
                if (fc_done) begin
                  trial_count[trial] <= fc_count;
                  if ({2'b0, fc_count} > target_band) begin
                    have_fast  <= 1'b1;
                    fast_code  <= code;
                    fast_count <= fc_count;
                  end else begin
                    have_slow  <= 1'b1;
                    slow_code  <= code;
                    slow_count <= fc_count;
                  end
                  step <= 3'd3;
                end
              end
              3'd3: begin
                // next trial: keep the bit if the band counted fast
                if (trial == 2'd3) begin
                  step <= 3'd4;
                end else begin
                  trial <= trial + 2'd1;
                  code  <= next_code(code, have_fast && fast_code == code, trial);
                  band  <= next_code(code, have_fast && fast_code == code, trial);
                  timer <= 9'(T_FORCE - T_BAND);
                  step  <= 3'd1;
                end
              end
              3'd4: begin
                if (!have_fast) begin
                  // every trial slow: code 0000 is counted in a window of its own
                  code      <= 4'd0;
                  band      <= 4'd0;
                  have_fast <= 1'b1;
                  fast_code <= 4'd0;
                  timer     <= 9'(T_FORCE - T_BAND);
                  step      <= 3'd5;
                end else begin
                  step <= 3'd6;
                end
              end
              3'd5: begin
                if (timer == 9'(T_FORCE - 1) && !fc_busy) begin
                  fc_start <= 1'b1;
                  fc_clear <= 1'b1;
                  fc_len   <= 9'(W_B / 2);
                  timer    <= '0;
                end else if (timer != 9'(T_FORCE - 1)) begin
                  timer <= timer + 9'd1;
                end
                if (fc_done) begin
                  fast_count <= fc_count;
                  step       <= 3'd6;
                end
              end
              default: begin
                // the nearer of the two codes around the target
                if (have_slow && slow_distance < fast_distance) begin
                  band   <= slow_code;
                  search <= slow_code;
                end else begin
                  band   <= fast_code;
                  search <= fast_code;
                end
                timer <= '0;
                step  <= '0;
                fsel  <= FSEL_LO;
                state <= S_GAIN;
              end
            endcase
          end

          // gain and reach: vr_lo and vr_hi counted over W_K
          S_GAIN: begin
            case (step)
              3'd0, 3'd2: begin
                if (timer == 9'(T_FORCE - 1) && !fc_busy) begin
                  timer    <= '0;
                  fc_start <= 1'b1;
                  fc_clear <= 1'b1;
                  fc_len   <= 9'(W_K / 2);
                  step     <= step + 3'd1;
                end else if (timer != 9'(T_FORCE - 1)) begin
                  timer <= timer + 9'd1;
                end
              end
              3'd1: begin
                if (fc_done) begin
                  count_lo <= fc_count;
                  fsel     <= FSEL_HI;
                  step     <= 3'd2;
                end
              end
              3'd3: begin
                if (fc_done) begin
                  count_hi <= fc_count;
                  fsel     <= FSEL_MID;
                  step     <= 3'd4;
                end
              end
              default: begin
                fsel  <= FSEL_MID;
                timer <= '0;
                step  <= '0;
                if (!gain_ok) begin
                  state <= S_FAIL;
                end else if (margin > 0) begin
                  // the nearest band already has the most margin, so a short one is flagged
                  margin_short <= !margin_ok;
                  state        <= S_TRIM;
                end else if (retried || (go_up && band == 4'd15) || (!go_up && band == 4'd0)) begin
                  state <= S_FAIL;
                end else begin
                  retried <= 1'b1;
                  band    <= go_up ? band + 4'd1 : band - 4'd1;
                  fsel    <= FSEL_LO;
                end
              end
            endcase
          end

          S_TRIM: begin
            case (step)
              3'd0: begin
                div_start <= 1'b1;
                step      <= 3'd1;
              end
              3'd1: begin
                if (div_done) begin
                  icp      <= trim_code;
                  cal_done <= 1'b1;
                  step     <= 3'd3;
                end
              end
              default: begin
                // release: pump on, force off
                frc       <= 1'b0;
                fsel      <= FSEL_MID;
                timer     <= '0;
                step      <= '0;
                state     <= S_SETTLE;
              end
            endcase
          end

          S_SETTLE: begin
            if (timer == 9'(T_LOOP - 1) && !fc_busy) begin
              timer        <= '0;
              fc_start     <= 1'b1;
              fc_clear     <= 1'b1;
              fc_repeat    <= 1'b1;
              fc_len       <= 9'(W_LOCK / 2);
              first_snap   <= 1'b1;
              good_windows <= '0;
              tries        <= '0;
              window_bad   <= 1'b0;
              state        <= S_DETECT;
            end else if (timer != 9'(T_LOOP - 1)) begin
              timer <= timer + 9'd1;
            end
          end

          S_DETECT: begin
            if (lo_sync || hi_sync || wide_sync) window_bad <= 1'b1;
            if (fc_done) begin
              window_bad <= 1'b0;
              tries      <= tries + 5'd1;
              if (first_snap) begin
                first_snap <= 1'b0;
                expected   <= fc_count + lock_step;
                candidate  <= '0;
              end else begin
                expected   <= expected + lock_step;
                lock_error <= snap_error;
                if (!window_good) begin
                  candidate    <= snap_error;
                  good_windows <= '0;
                end else begin
                  good_windows <= good_windows + 3'd1;
                end
                if (window_good && good_windows == 3'(LOCK_WINDOWS - 1)) begin
                  locked       <= 1'b1;
                  held_windows <= '0;
                  state        <= S_LOCKED;
                end else if (tries >= 5'(LOCK_TRIES - 1)) begin
                  lol       <= 1'b1;
                  fc_repeat <= 1'b0;
                  fc_stop   <= 1'b1;
                  state     <= S_LOST;
                end
              end
            end
          end

          // locked: the count accumulates against the candidate's base. A wide cycle
          // alone does not end the lock, because a reference or supply glitch can give
          // one; a loop that stops correcting its phase slips or leaves the window.
          S_LOCKED: begin
            if (fc_done) begin
              expected   <= expected + lock_step;
              lock_error <= snap_error;
            end
            if (lo_sync || hi_sync || (fc_done && (!fc_settled || from_candidate > slip_limit))) begin
              locked    <= 1'b0;
              lol       <= 1'b1;
              lock_lost <= 1'b1;
              fc_repeat <= 1'b0;
              fc_stop   <= 1'b1;
              state     <= S_LOST;
            end else if (fc_done) begin
              // relocks given back once the lock has held
              if (held_windows == HOLD_BITS'(HOLD_WINDOWS - 1)) begin
                relocks <= '0;
              end else begin
                held_windows <= held_windows + 1'b1;
              end
            end
          end

          // loss of lock: relock from the band search, twice at most
          S_LOST: begin
            locked <= 1'b0;
            if (relock_en) begin
              if (relocks == 2'(RELOCKS)) begin
                state <= S_FAIL;
              end else begin
                relocks <= relocks + 2'd1;
                frc     <= 1'b1;
                fsel    <= FSEL_MID;
                step    <= '0;
                state   <= S_BAND;
              end
            end
          end

          S_FAIL: begin
            cal_fail  <= 1'b1;
            locked    <= 1'b0;
            frc       <= 1'b1;
            fsel      <= FSEL_MID;
            fc_repeat <= 1'b0;
          end

          default: state <= S_FAIL;
        endcase
      end
    end
  end

  // losses of lock, sticky and saturating
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      losses <= '0;
    end else if (losses_clear) begin
      losses <= {7'd0, lock_lost};
    end else if (lock_lost && losses != '1) begin
      losses <= losses + 8'd1;
    end
  end

  // next trial code of the binary search
  function automatic logic [3:0] next_code(input logic [3:0] current, input logic keep,
                                           input logic [1:0] done_trials);
    logic [3:0] tried_bit;
    logic [3:0] next_bit;
    tried_bit = 4'b1000 >> done_trials;
    next_bit  = tried_bit >> 1;
    return (keep ? current : (current & ~tried_bit)) | next_bit;
  endfunction

endmodule
