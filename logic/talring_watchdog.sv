module talring_watchdog (
  input  logic clk,
  input  logic rst_n,
  input  logic div,
  input  logic div_rst_n,
  output logic lost,
  output logic lost_sync
);
  // up to 2.3 divider cycles fit in a reference cycle at the fastest band and ratio 14
  localparam logic [2:0] QUIET_LIMIT = 3'd5;

  logic [1:0] activity;
  logic [1:0] activity_sync;
  logic [1:0] activity_last;
  logic [2:0] quiet;
  logic       seen;

  // two-bit Gray count of reference cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) activity <= 2'b00;
    else        activity <= {activity[0], !activity[1]};

  talring_sync u_activity0 (.clk(div), .rst_n(div_rst_n), .d(activity[0]), .q(activity_sync[0]));
  talring_sync u_activity1 (.clk(div), .rst_n(div_rst_n), .d(activity[1]), .q(activity_sync[1]));

  // the controller must have seen lost before it is released
  talring_sync u_lost (.clk(clk), .rst_n(rst_n), .d(lost), .q(lost_sync));
  talring_sync u_seen (.clk(div), .rst_n(div_rst_n), .d(lost_sync), .q(seen));

  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      activity_last <= 2'b00;
      quiet         <= '0;
      lost          <= 1'b0;
    end else begin
      activity_last <= activity_sync;
      if (activity_sync != activity_last) begin
        quiet <= '0;
        if (lost && seen) lost <= 1'b0;
      end else if (quiet == QUIET_LIMIT) begin
        lost <= 1'b1;
      end else begin
        quiet <= quiet + 3'd1;
      end
    end
endmodule
