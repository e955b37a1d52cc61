module talring_count (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       edge_clk,
  input  logic       edge_rst_n,
  input  logic       close,
  input  logic       restart,
  output logic       ready,
  output logic [9:0] count,
  output logic       valid
);
  localparam logic [5:0] TIMEOUT = 6'd63;

  logic       gate;
  logic       pending;
  logic       full;
  logic [5:0] waited;
  logic       ack;

  logic       gate_meta;
  logic       gate_sync;
  logic       gate_last;
  logic [9:0] running;
  logic [9:0] held;

  // window gate into the counted clock's domain
  always_ff @(posedge edge_clk or negedge edge_rst_n)
    if (!edge_rst_n) {gate_sync, gate_meta} <= 2'b00;
    else             {gate_sync, gate_meta} <= {gate_meta, gate};

  // every edge belongs to exactly one window, so the counts of
  // consecutive windows add up to the edges between their ends
  always_ff @(posedge edge_clk or negedge edge_rst_n)
    if (!edge_rst_n) begin
      gate_last <= 1'b0;
      running   <= '0;
      held      <= '0;
    end else begin
      gate_last <= gate_sync;
      if (gate_sync != gate_last) begin
        held    <= running;
        running <= 10'd1;
      end else if (running != 10'h3ff) begin
        running <= running + 10'd1;
      end
    end

  // gate_last changes on the same edge as held, so held is stable once ack matches
  talring_sync u_ack (.clk(clk), .rst_n(rst_n), .d(gate_last), .q(ack));

  assign ready = !pending;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gate    <= 1'b0;
      pending <= 1'b0;
      full    <= 1'b0;
      waited  <= '0;
      count   <= '0;
      valid   <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (!pending) begin
        if (close || restart) begin
          gate    <= !gate;
          pending <= 1'b1;
          full    <= close && !restart;
          waited  <= '0;
        end
      end else if (ack == gate) begin
        pending <= 1'b0;
        if (full) begin
          count <= held;
          valid <= 1'b1;
        end
      end else if (waited == TIMEOUT) begin
        // a clock that gives no edge for 64 reference cycles counts as stopped
        pending <= 1'b0;
        if (full) begin
          count <= '0;
          valid <= 1'b1;
        end
      end else begin
        waited <= waited + 6'd1;
      end
    end
endmodule
