module talring_trim (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              late,
  input  logic              start,
  input  logic              abort,
  input  logic [5:0]        start_code,
  input  logic signed [3:0] target,
  output logic [5:0]        code,
  output logic              skip,
  output logic              done,
  output logic              at_end
);
  localparam logic [5:0] CODE_MAX    = 6'b011111;
  localparam logic [5:0] CODE_MIN    = 6'b100000;
  localparam logic [5:0] FIRST_WAIT  = 6'd31;
  localparam logic [5:0] RELOCK_WAIT = 6'd7;
  localparam logic [2:0] LAST_STAGE  = 3'd4;

  typedef enum logic [1:0] {IDLE, RELOCK, GAP} phase_t;

  phase_t     phase;
  logic [2:0] stage;
  logic [5:0] waited;
  logic [5:0] elapsed;
  logic       first;
  logic       direction;
  logic [5:0] restore;
  logic       late_sync;

  logic [5:0] gap;
  logic [5:0] step;
  logic       reading;
  logic       flipped;
  logic signed [7:0] stepped;
  logic signed [7:0] flip_code;
  logic signed [7:0] final_code;

  talring_sync u_late (.clk(clk), .rst_n(rst_n), .d(late), .q(late_sync));

  // stages of M = 1, 2, 4, 8 and 16 reference periods with steps of 8, 4, 2, 1 and 1 codes
  assign gap        = 6'd1 << stage;
  assign step       = stage < 3'd3 ? 6'd8 >> stage : 6'd1;

  // the synchroniser's output now is the sample that ended the gap
  assign reading    = late_sync;
  assign flipped    = !first && reading != direction;
  assign stepped    = reading ? 8'($signed(code)) + 8'($signed({1'b0, step}))
                              : 8'($signed(code)) - 8'($signed({1'b0, step}));
  assign flip_code  = reading ? 8'($signed(code)) + 8'sd1 : 8'($signed(code));
  assign final_code = flip_code + 8'(target);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= IDLE;
      stage     <= '0;
      waited    <= '0;
      elapsed   <= '0;
      first     <= 1'b1;
      direction <= 1'b0;
      restore   <= '0;
      code      <= '0;
      skip      <= 1'b0;
      done      <= 1'b0;
      at_end    <= 1'b0;
    end else if (abort) begin
      phase <= IDLE;
      skip  <= 1'b0;
      done  <= 1'b0;
      if (phase != IDLE) code <= restore;
    end else if (start) begin
      phase   <= RELOCK;
      stage   <= '0;
      waited  <= FIRST_WAIT;
      first   <= 1'b1;
      restore <= phase == IDLE ? code : restore;
      code    <= start_code;
      skip    <= 1'b0;
      done    <= 1'b0;
      at_end  <= 1'b0;
    end else begin
      case (phase)
        RELOCK:
          if (waited != 6'd0) begin
            waited <= waited - 6'd1;
          end else begin
            // the pulse of this edge is the last before the gap
            phase   <= GAP;
            elapsed <= '0;
            skip    <= gap != 6'd1;
          end

        GAP: begin
          elapsed <= elapsed + 6'd1;
          skip    <= elapsed + 6'd2 < gap;
          if (elapsed == gap + 6'd2) begin
            phase  <= RELOCK;
            waited <= RELOCK_WAIT;
            first  <= 1'b0;
            if (first) direction <= reading;

            if (flipped && stage == LAST_STAGE) begin
              // lowest code that reads fast, plus the target
              phase <= IDLE;
              done  <= 1'b1;
              if (final_code > 8'sd31) code <= CODE_MAX;
              else if (final_code < -8'sd32) code <= CODE_MIN;
              else code <= final_code[5:0];
              at_end <= final_code >= 8'sd31 || final_code <= -8'sd32;
            end else if (flipped) begin
              stage <= stage + 3'd1;
              first <= 1'b1;
            end else if (code == (reading ? CODE_MAX : CODE_MIN) && stage == 3'd0) begin
              // the one-period gap's bias, (s + o) / T_ref, can ask past the end for a ring B that the
              // end still reaches; the two-period gap reads again from here, and its reach holds that bias
              stage <= 3'd1;
              first <= 1'b1;
            end else if (code == (reading ? CODE_MAX : CODE_MIN)) begin
              // the reading asks for more than trim_b reaches
              phase  <= IDLE;
              done   <= 1'b1;
              at_end <= 1'b1;
            end else if (stepped > 8'sd31) begin
              code <= CODE_MAX;
            end else if (stepped < -8'sd32) begin
              code <= CODE_MIN;
            end else begin
              code <= stepped[5:0];
            end
          end
        end

        default: skip <= 1'b0;
      endcase
    end
endmodule
