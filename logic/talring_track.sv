module talring_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       late,
  input  logic       enable,
  input  logic       trusted,
  input  logic       load,
  input  logic [5:0] start_code,
  input  logic       nudge_up,
  input  logic       nudge_down,
  output logic [5:0] code,
  output logic       balanced
);
  localparam logic [6:0] LATE_MOST  = 7'd40;
  localparam logic [6:0] LATE_FEW   = 7'd24;
  localparam logic [5:0] CODE_MAX   = 6'b011111;
  localparam logic [5:0] CODE_MIN   = 6'b100000;

  typedef enum logic [1:0] {STEP_NONE, STEP_UP, STEP_DOWN} step_t;

  logic       late_sync;
  logic [1:0] warm;
  logic [5:0] samples;
  logic [6:0] late_sum;
  logic [6:0] late_total;
  step_t      last_step;

  talring_sync u_late (.clk(clk), .rst_n(rst_n), .d(late), .q(late_sync));

  assign late_total = late_sum + {6'd0, late_sync};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code      <= '0;
      balanced  <= 1'b0;
      warm      <= '0;
      samples   <= '0;
      late_sum  <= '0;
      last_step <= STEP_NONE;
    end else if (load) begin
      code      <= start_code;
      balanced  <= 1'b0;
      warm      <= '0;
      samples   <= '0;
      late_sum  <= '0;
      last_step <= STEP_NONE;
    end else if (!enable) begin
      // no pulses, so no samples: the code is frozen
      warm     <= '0;
      samples  <= '0;
      late_sum <= '0;
    end else if (warm != 2'd3) begin
      // the first samples after the pulses start are still in the synchroniser
      warm <= warm + 2'd1;
    end else if (nudge_up || nudge_down) begin
      // ring B slipped in the last window, so its samples say nothing
      if (nudge_up && code != CODE_MAX) code <= code + 6'd1;
      if (nudge_down && code != CODE_MIN) code <= code - 6'd1;
      balanced  <= 1'b0;
      samples   <= '0;
      late_sum  <= '0;
      last_step <= STEP_NONE;
    end else if (!trusted) begin
      // ring B slipped in the last window, so its samples alias
      samples  <= '0;
      late_sum <= '0;
    end else if (samples == 6'd63) begin
      samples  <= '0;
      late_sum <= '0;
      if (late_total >= LATE_MOST) begin
        if (code != CODE_MAX) code <= code + 6'd1;
        balanced  <= last_step == STEP_DOWN;
        last_step <= STEP_UP;
      end else if (late_total <= LATE_FEW) begin
        if (code != CODE_MIN) code <= code - 6'd1;
        balanced  <= last_step == STEP_UP;
        last_step <= STEP_DOWN;
      end else begin
        balanced  <= 1'b1;
      end
    end else begin
      samples  <= samples + 6'd1;
      late_sum <= late_total;
    end
endmodule
