// Start-up sequencer, band search and lock

module pll_seq
  import pll_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  // Configuration
  input  logic       enable,
  input  logic       start,
  input  logic       start_in_acquire,
  input  logic       trim_en,
  input  logic       band_ovr,
  input  logic       trim_ovr,
  input  logic [3:0] band_preset,
  input  logic       n_changed,

  // Loop observations
  input  logic [7:0] fb_count,
  input  logic       pherr,
  input  logic       early,
  input  logic       ref_lost_event,

  // Trim engine
  input  logic       trim_done,
  input  logic       trim_fail,
  output logic       trim_run,
  output logic       trim_clear,
  output logic       idle,

  // Codes and status
  output logic [3:0] band,
  output logic       pre,
  output logic       div_rstb,
  output logic       lock,
  output logic       busy,
  output logic       band_fail,
  output logic       lock_lost,
  output logic [7:0] count
);

  // States
  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] BIAS      = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] PRECHARGE = 3'd3;
  localparam logic [2:0] ACQUIRE   = 3'd4;
  localparam logic [2:0] TRIM      = 3'd5;
  localparam logic [2:0] TRACK     = 3'd6;
  localparam logic [2:0] FAIL      = 3'd7;

  localparam int DEAD_GRACE = 8;

  logic [2:0]  state;
  logic [2:0]  state_next;
  logic [8:0]  timer;
  logic [2:0]  step;
  logic [3:0]  band_code;
  logic [3:0]  band_trial;
  logic [3:0]  band_q;
  logic [3:0]  band_stepped;
  logic [7:0]  count_q;
  logic [3:0]  window_cycle;
  logic [7:0]  window_start;
  logic [7:0]  window_count;
  logic [1:0]  good_windows;
  logic        phase_ok;
  logic [4:0]  freq_sum;
  logic [1:0]  attempts;
  logic [2:0]  last_count;
  logic        quiet;
  logic [2:0]  pre_pulse;
  logic [6:0]  trim_wait;
  logic        preset_lock;

  logic        running;
  logic        in_loop;
  logic        locked;
  logic        window_end;
  logic        window_good;
  logic        window_bad;
  logic        loss;
  logic        early_loss;
  logic        gain;
  logic        acquire_fail;
  logic        restart;
  logic        begin_search;
  logic        keep_timer;
  logic        search_measure;
  logic        search_finish;
  logic        keep_candidate;
  logic        step_up;
  logic        dead;

  assign running = enable && start;
  assign in_loop = state == ACQUIRE || locked;
  assign locked  = state == TRIM || state == TRACK;

  // Band under trial: four bits of binary search, then the result and its slower neighbour
  always_comb
    case (step)
      3'd0, 3'd1, 3'd2, 3'd3: band_trial = band_code | (4'b1000 >> step);
      3'd4:                   band_trial = band_code;
      default:                band_trial = band_code + 4'd1;
    endcase

  // Edges counted since the window began, for the search and the lock windows alike
  assign window_count   = fb_count - window_start;
  assign search_measure = state == SEARCH && timer == 9'(SETTLE_CYCLES + SEARCH_WINDOW - 1);

  // Keep the candidate when it is at least as near the target as its slower neighbour;
  // count_q still holds the candidate's count while the neighbour's is measured
  assign keep_candidate = {1'b0, count_q} + {1'b0, window_count} <= 9'(2 * SEARCH_WINDOW);
  assign search_finish  = search_measure && (step == 3'd5 || (step == 3'd4 && band_code == 4'd15));

  // Lock windows
  assign window_end   = in_loop && pre_pulse == 3'd0 && window_cycle == 4'(LOCK_WINDOW - 1);
  assign window_good  = window_count == 8'(LOCK_WINDOW) && phase_ok && !pherr;
  assign window_bad   = window_count < 8'(LOCK_WINDOW - 1) || window_count > 8'(LOCK_WINDOW + 1);
  assign gain         = state == ACQUIRE && window_end && window_good && good_windows == 2'(LOCK_WINDOWS - 1);

  // Loss of lock, checked only once locked
  assign loss         = locked && (pherr || (window_end && window_bad));
  assign early_loss   = loss && timer < 9'(ACQUIRE_TIMEOUT);
  assign acquire_fail = (state == ACQUIRE && !gain && timer == 9'(ACQUIRE_TIMEOUT - 1)) || early_loss;

  // Step toward the side the counts point to, or the arbiter on a tie
  assign step_up      = $signed(freq_sum) > 0 || (freq_sum == 5'd0 && early);
  assign band_stepped = step_up ? (band_q == 4'd15 ? band_q : band_q + 4'd1)
                                : (band_q == 4'd0 ? band_q : band_q - 4'd1);

  // Dead ring: no feedback edge for two reference cycles
  assign dead = state == ACQUIRE && pre_pulse == 3'd0 && timer >= 9'(DEAD_GRACE)
                && fb_count[2:0] == last_count && quiet;

  assign restart = state != IDLE && state != BIAS && (ref_lost_event || n_changed || (loss && !early_loss));

  assign begin_search = running && (restart || (state == BIAS && state_next == SEARCH));
  assign keep_timer   = in_loop && (state_next == TRIM || state_next == TRACK);

  // Next state
  always_comb begin
    state_next = state;
    if (!running)
      state_next = IDLE;
    else if (restart)
      state_next = band_ovr ? PRECHARGE : SEARCH;
    else
      case (state)
        IDLE:      state_next = start_in_acquire ? ACQUIRE : BIAS;
        BIAS:      if (timer == 9'(BIAS_CYCLES - 1)) state_next = band_ovr ? ACQUIRE : SEARCH;
        SEARCH:    if (search_finish) state_next = ACQUIRE;
        PRECHARGE: if (timer == 9'(SETTLE_CYCLES - 1)) state_next = ACQUIRE;
        ACQUIRE:
          if (gain)
            state_next = (trim_en && !trim_ovr) ? TRIM : TRACK;
          else if (acquire_fail)
            state_next = attempts == 2'(BAND_STEPS) ? FAIL : PRECHARGE;
        TRIM:
          if (acquire_fail)
            state_next = attempts == 2'(BAND_STEPS) ? FAIL : PRECHARGE;
          else if (trim_done || trim_fail || !trim_en || trim_ovr)
            state_next = TRACK;
        TRACK:
          if (acquire_fail)
            state_next = attempts == 2'(BAND_STEPS) ? FAIL : PRECHARGE;
        default: ;
      endcase
  end

  // State and timer
  always_ff @(posedge clk)
    if (!rst_n) begin
      state <= IDLE;
      timer <= 9'd0;
    end else begin
      state <= state_next;
      if ((state_next != state && !keep_timer) || begin_search || (search_measure && !search_finish))
        timer <= 9'd0;
      else if (!(in_loop && timer == 9'(ACQUIRE_TIMEOUT)))
        timer <= timer + 9'd1;
    end

  // Band search
  always_ff @(posedge clk)
    if (!rst_n) begin
      step            <= 3'd0;
      band_code       <= 4'd0;
      band_q          <= 4'd0;
      attempts        <= 2'd0;
    end else if (begin_search) begin
      step      <= 3'd0;
      band_code <= 4'd0;
      attempts  <= 2'd0;
    end else if (state == IDLE || (state == BIAS && band_ovr)) begin
      band_q   <= band_preset;
      attempts <= 2'd0;
    end else if (search_measure) begin
      step <= step + 3'd1;
      if (step < 3'd4 && window_count >= 8'(SEARCH_WINDOW))
        band_code <= band_trial;
      if (search_finish)
        band_q <= (step == 3'd4 || keep_candidate) ? band_code : band_code + 4'd1;
    end else if (acquire_fail && attempts != 2'(BAND_STEPS)) begin
      attempts <= attempts + 2'd1;
      if (!band_ovr)
        band_q <= band_stepped;
    end

  // Windows: count and phase over each, three good in a row for lock
  always_ff @(posedge clk)
    if (!rst_n) begin
      window_cycle <= 4'd0;
      window_start <= 8'd0;
      good_windows <= 2'd0;
      phase_ok     <= 1'b1;
      freq_sum     <= 5'd0;
      count_q      <= 8'd0;
    end else if (state == SEARCH) begin
      window_cycle <= 4'd0;
      good_windows <= 2'd0;
      phase_ok     <= 1'b1;
      freq_sum     <= 5'd0;
      if (timer == 9'(SETTLE_CYCLES - 1) || search_finish)
        window_start <= fb_count;
      if (search_measure)
        count_q <= window_count;
    end else if (!in_loop || (state_next != state && !keep_timer) || pre_pulse != 3'd0) begin
      window_cycle <= 4'd0;
      window_start <= fb_count;
      good_windows <= 2'd0;
      phase_ok     <= 1'b1;
      if (!in_loop)
        freq_sum <= 5'd0;
    end else if (window_end) begin
      window_cycle <= 4'd0;
      window_start <= fb_count;
      phase_ok     <= 1'b1;
      count_q      <= window_count;
      good_windows <= window_good ? (good_windows == 2'(LOCK_WINDOWS - 1) ? good_windows : good_windows + 2'd1)
                                  : 2'd0;
      // Tally fast and slow windows for the direction of a band step
      if (window_count > 8'(LOCK_WINDOW) && $signed(freq_sum) < 5'sd15)
        freq_sum <= freq_sum + 5'd1;
      else if (window_count < 8'(LOCK_WINDOW) && $signed(freq_sum) > -5'sd15)
        freq_sum <= freq_sum - 5'd1;
    end else begin
      window_cycle <= window_cycle + 4'd1;
      if (pherr) phase_ok <= 1'b0;
    end

  // Dead-ring escape: pulse pre
  always_ff @(posedge clk)
    if (!rst_n) begin
      last_count <= 3'd0;
      quiet      <= 1'b0;
      pre_pulse  <= 3'd0;
    end else begin
      last_count <= fb_count[2:0];
      if (state != ACQUIRE) begin
        quiet     <= 1'b0;
        pre_pulse <= 3'd0;
      end else if (pre_pulse != 3'd0) begin
        quiet     <= 1'b0;
        pre_pulse <= pre_pulse - 3'd1;
      end else if (dead) begin
        quiet     <= 1'b0;
        pre_pulse <= 3'(PRE_PULSE_CYCLES);
      end else begin
        quiet     <= fb_count[2:0] == last_count;
      end
    end

  // Trim start: wait out the settling tail of an acquisition, but not of a start in acquire
  always_ff @(posedge clk)
    if (!rst_n) begin
      trim_wait   <= 7'd0;
      preset_lock <= 1'b0;
    end else begin
      if (state == IDLE)
        preset_lock <= start_in_acquire;
      else if (!in_loop)
        preset_lock <= 1'b0;
      if (state != TRIM)
        trim_wait <= 7'd0;
      else if (trim_wait != 7'(TRIM_TAIL))
        trim_wait <= trim_wait + 7'd1;
    end

  // Outputs
  assign band       = (state == IDLE || band_ovr) ? band_preset : (state == SEARCH ? band_trial : band_q);
  assign pre        = state == IDLE ? !start_in_acquire
                                    : !in_loop || pre_pulse != 3'd0;
  assign div_rstb   = state != IDLE || (start_in_acquire && enable);
  assign lock       = locked;
  assign busy       = state != IDLE && state != TRACK && state != FAIL;
  assign band_fail  = state == FAIL;
  assign lock_lost  = loss;
  assign count      = count_q;
  assign trim_run   = state == TRIM && (preset_lock || trim_wait == 7'(TRIM_TAIL));
  assign trim_clear = !locked;
  assign idle       = state == IDLE;

endmodule
