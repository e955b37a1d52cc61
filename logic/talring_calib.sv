module talring_calib (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       recalibrate,
  input  logic       band_force,
  input  logic [4:0] band_forced,
  input  logic       inj_enable,
  input  logic       trim_b_force,
  input  logic       lost,
  input  logic       lost_sync,
  input  logic       ready,
  input  logic       valid_a,
  input  logic       valid_b,
  input  logic [9:0] count_a,
  input  logic [9:0] count_b,
  input  logic       retrim,
  input  logic       skip,
  input  logic       search_done,
  input  logic       search_at_end,
  input  logic [5:0] trim_b,
  output logic       close,
  output logic       restart,
  output logic [4:0] coarse,
  output logic [2:0] trim,
  output logic [1:0] preset,
  output logic       inj_en,
  output logic       search_start,
  output logic       search_abort,
  output logic [5:0] search_from,
  output logic [4:0] status
);
  localparam logic [9:0] TARGET       = 10'd128;
  localparam logic [4:0] BAND_START   = 5'd16;
  localparam logic [5:0] SETTLE       = 6'd32;
  localparam logic [3:0] FINE_WINDOWS = 4'd15;
  localparam logic [11:0] TRIM_LIMIT  = 12'd2499;

  localparam logic [1:0] PRESET_OFF  = 2'b00;
  localparam logic [1:0] PRESET_LOW  = 2'b01;
  localparam logic [1:0] PRESET_MID  = 2'b10;
  localparam logic [1:0] PRESET_HIGH = 2'b11;

  typedef enum logic [3:0] {
    COARSE, GAIN_LOW, GAIN_HIGH, FINE, TRIM, LOCKED, FAILED, NOREF
  } state_t;

  state_t      state;
  logic [6:0]  phase;
  logic [5:0]  settle;
  logic        armed;
  logic        got_a;
  logic        got_b;
  logic        result;
  logic [9:0]  result_a;
  logic [9:0]  result_b;

  logic        up;
  logic        first;
  logic [9:0]  previous;
  logic [3:0]  windows;
  logic [12:0] sum_low;
  logic [12:0] sum_high;
  logic [1:0]  exact;
  logic        retried;
  logic signed [14:0] fine_error;
  logic signed [3:0] lock_error;
  logic        pulsed_so_far;
  logic        pulsed_window;
  logic [5:0]  good_code;
  logic [11:0] trim_time;
  logic        trim_retried;

  logic        lockc;
  logic        lockf;
  logic        inj;
  logic        calfail;
  logic        reflost;

  logic signed [10:0] error_a;
  logic signed [11:0] lock_next;
  logic signed [13:0] gain_counts;
  logic [9:0]  distance_now;
  logic [9:0]  distance_before;
  logic        crossed;
  logic        at_end;
  logic        inj_active;
  logic        pulsing;
  logic        searched;

  function automatic logic [2:0] trim_from_gain(input logic signed [13:0] counts);
    // round(440 / counts) - 4, held to 0..7; 440 puts the model's crossover near 5 MHz at N = 20 with 9.6 kohm
    if (counts <= 14'sd41)      return 3'd7;
    else if (counts <= 14'sd46) return 3'd6;
    else if (counts <= 14'sd51) return 3'd5;
    else if (counts <= 14'sd58) return 3'd4;
    else if (counts <= 14'sd67) return 3'd3;
    else if (counts <= 14'sd80) return 3'd2;
    else if (counts <= 14'sd97) return 3'd1;
    else                        return 3'd0;
  endfunction

  function automatic logic [9:0] distance(input logic [9:0] count);
    return (count >= TARGET) ? count - TARGET : TARGET - count;
  endfunction

  assign error_a         = $signed({1'b0, result_a}) - $signed({1'b0, TARGET});
  assign lock_next       = 12'(lock_error) + 12'(error_a);
  assign gain_counts     = $signed({1'b0, sum_high}) - $signed({1'b0, sum_low});
  assign distance_now    = distance(result_a);
  assign distance_before = distance(previous);
  assign crossed         = up ? (result_a >= TARGET) : (result_a <= TARGET);
  assign at_end          = up ? (coarse == 5'd31) : (coarse == 5'd0);
  assign inj_active      = inj_en && !lost;
  assign pulsing         = inj_active && !skip;
  assign searched        = trim_b_force || search_done;

  // windows of 128 reference cycles
  assign close = phase == 7'd127;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
    end else if (restart) begin
      phase <= '0;
    end else begin
      phase <= phase + 7'd1;
    end

  // both counts of a full window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      got_a    <= 1'b0;
      got_b    <= 1'b0;
      result   <= 1'b0;
      result_a <= '0;
      result_b <= '0;
    end else begin
      result <= 1'b0;
      if (close || restart) begin
        got_a <= 1'b0;
        got_b <= 1'b0;
      end else begin
        if (valid_a) begin
          got_a    <= 1'b1;
          result_a <= count_a;
        end
        if (valid_b) begin
          got_b    <= 1'b1;
          result_b <= count_b;
        end
        if ((valid_a || got_a) && (valid_b || got_b) && !(got_a && got_b))
          result <= 1'b1;
      end
    end

  // ring B's count is judged only over windows that had pulses throughout, with no gap
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pulsed_so_far <= 1'b0;
      pulsed_window <= 1'b0;
    end else if (close || restart) begin
      pulsed_window <= pulsed_so_far && pulsing;
      pulsed_so_far <= pulsing;
    end else if (!pulsing) begin
      pulsed_so_far <= 1'b0;
    end

  assign restart      = armed == 1'b0 && settle == 6'd1 && ready;
  assign search_abort = state != TRIM || trim_b_force;
  assign status       = {reflost || lost, calfail, inj && !lost, lockf && !lost, lockc};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= COARSE;
      settle          <= SETTLE;
      armed           <= 1'b0;
      coarse          <= BAND_START;
      trim            <= 3'd3;
      preset          <= PRESET_MID;
      inj_en          <= 1'b0;
      search_start    <= 1'b0;
      search_from     <= '0;
      up              <= 1'b0;
      first           <= 1'b1;
      previous        <= '0;
      windows         <= '0;
      sum_low         <= '0;
      sum_high        <= '0;
      exact           <= '0;
      retried         <= 1'b0;
      fine_error      <= '0;
      lock_error      <= '0;
      good_code       <= '0;
      trim_time       <= '0;
      trim_retried    <= 1'b0;
      lockc           <= 1'b0;
      lockf           <= 1'b0;
      inj             <= 1'b0;
      calfail         <= 1'b0;
      reflost         <= 1'b0;
    end else begin
      search_start <= 1'b0;

      if (settle != 6'd0 && !(settle == 6'd1 && !ready)) settle <= settle - 6'd1;
      if (restart) begin
        armed <= 1'b1;
        if (state == FINE) preset <= PRESET_OFF;
      end

      if (lost_sync && state != FAILED) begin
        // the reference came back after a loss: hold and wait for the release
        state   <= NOREF;
        preset  <= PRESET_MID;
        inj_en  <= 1'b0;
        lockc   <= 1'b0;
        lockf   <= 1'b0;
        inj     <= 1'b0;
        reflost <= 1'b1;
        armed   <= 1'b0;
        settle  <= '0;
      end else if (recalibrate || state == NOREF) begin
        state    <= COARSE;
        coarse   <= band_force ? band_forced : BAND_START;
        preset   <= PRESET_MID;
        inj_en   <= 1'b0;
        lockc    <= 1'b0;
        lockf    <= 1'b0;
        inj      <= 1'b0;
        calfail  <= 1'b0;
        first    <= 1'b1;
        retried  <= 1'b0;
        armed    <= 1'b0;
        settle   <= SETTLE;
        if (recalibrate) reflost <= 1'b0;
      end else begin
        case (state)
          COARSE:
            if (band_force) begin
              coarse  <= band_forced;
              lockc   <= 1'b1;
              state   <= GAIN_LOW;
              preset  <= PRESET_LOW;
              windows <= '0;
              sum_low <= '0;
              armed   <= 1'b0;
              settle  <= SETTLE;
            end else if (result && armed) begin
              if ((first && result_a == TARGET) || (!first && crossed) ||
                  (first ? (result_a < TARGET ? coarse == 5'd31 : coarse == 5'd0) : at_end)) begin
                // the nearer of the two bands either side of the crossing
                if (!first && crossed && distance_before < distance_now)
                  coarse <= up ? coarse - 5'd1 : coarse + 5'd1;
                lockc   <= 1'b1;
                state   <= GAIN_LOW;
                preset  <= PRESET_LOW;
                windows <= '0;
                sum_low <= '0;
              end else begin
                up       <= first ? result_a < TARGET : up;
                coarse   <= (first ? result_a < TARGET : up) ? coarse + 5'd1 : coarse - 5'd1;
                previous <= result_a;
                first    <= 1'b0;
              end
              armed  <= 1'b0;
              settle <= SETTLE;
            end

          GAIN_LOW:
            if (result && armed) begin
              sum_low <= sum_low + {3'b000, result_a};
              windows <= windows + 4'd1;
              if (windows == 4'd7) begin
                state    <= GAIN_HIGH;
                preset   <= PRESET_HIGH;
                windows  <= '0;
                sum_high <= '0;
                armed    <= 1'b0;
                settle   <= SETTLE;
              end
            end

          GAIN_HIGH:
            if (result && armed) begin
              sum_high <= sum_high + {3'b000, result_a};
              windows  <= windows + 4'd1;
              if (windows == 4'd7) begin
                trim       <= trim_from_gain(gain_counts + 14'($signed({1'b0, result_a})));
                state      <= FINE;
                preset     <= PRESET_MID;
                windows    <= '0;
                exact      <= '0;
                fine_error <= '0;
                armed      <= 1'b0;
                settle     <= SETTLE;
              end
            end

          FINE:
            if (result && armed) begin
              windows    <= windows + 4'd1;
              fine_error <= fine_error + 15'(error_a);
              if (result_a == TARGET && exact == 2'd1) begin
                lockf        <= 1'b1;
                state        <= LOCKED;
                if (inj_enable) state <= TRIM;
                lock_error   <= '0;
                inj_en       <= inj_enable;
                search_start <= inj_enable && !trim_b_force;
                search_from  <= good_code;
                trim_time    <= '0;
                trim_retried <= 1'b0;
                reflost      <= 1'b0;
              end else if (windows == FINE_WINDOWS) begin
                // the lock point is outside this band's fine range
                if (!retried && !band_force &&
                    (fine_error < 0 ? coarse != 5'd31 : coarse != 5'd0)) begin
                  coarse     <= fine_error < 0 ? coarse + 5'd1 : coarse - 5'd1;
                  retried    <= 1'b1;
                  preset     <= PRESET_MID;
                  windows    <= '0;
                  exact      <= '0;
                  fine_error <= '0;
                  armed      <= 1'b0;
                  settle     <= SETTLE;
                end else begin
                  state   <= FAILED;
                  preset  <= PRESET_MID;
                  lockc   <= 1'b0;
                  calfail <= 1'b1;
                end
              end else begin
                exact <= result_a == TARGET ? 2'd1 : 2'd0;
              end
            end

          TRIM, LOCKED: begin
            if (state == TRIM) trim_time <= trim_time + 12'd1;
            if (result) lock_error <= 4'(lock_next);

            if (result && (lock_next > 12'sd2 || lock_next < -12'sd2 ||
                           (state == LOCKED && inj_active && pulsed_window && result_b != TARGET))) begin
              state   <= COARSE;
              coarse  <= band_force ? band_forced : BAND_START;
              preset  <= PRESET_MID;
              inj_en  <= 1'b0;
              lockc   <= 1'b0;
              lockf   <= 1'b0;
              inj     <= 1'b0;
              first   <= 1'b1;
              retried <= 1'b0;
              armed   <= 1'b0;
              settle  <= SETTLE;
            end else if (retrim && inj_enable) begin
              // injection set again or ring B's trim written: a new search from the last code that held INJ
              state        <= TRIM;
              inj_en       <= 1'b1;
              inj          <= 1'b0;
              search_start <= !trim_b_force;
              search_from  <= good_code;
              trim_time    <= '0;
              trim_retried <= 1'b0;
            end else if (!inj_enable) begin
              state  <= LOCKED;
              inj_en <= 1'b0;
              inj    <= 1'b0;
            end else if (state == TRIM && !search_start &&
                         (trim_time == TRIM_LIMIT || (search_done && search_at_end && !trim_b_force))) begin
              // no end within 10 us, or trim_b at either end of its reach: once more from mid-scale
              if (!trim_retried) begin
                search_start <= !trim_b_force;
                search_from  <= '0;
                trim_time    <= '0;
                trim_retried <= 1'b1;
              end else begin
                state   <= FAILED;
                preset  <= PRESET_MID;
                inj_en  <= 1'b0;
                lockc   <= 1'b0;
                lockf   <= 1'b0;
                calfail <= 1'b1;
              end
            end else if (state == TRIM && result && searched && !search_start && inj_active &&
                         pulsed_window && result_b == TARGET) begin
              state     <= LOCKED;
              inj       <= 1'b1;
              good_code <= trim_b;
            end
          end

          FAILED: begin
            inj_en <= 1'b0;
            preset <= PRESET_MID;
          end

          default: state <= COARSE;
        endcase
      end
    end
endmodule
