module talring_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       divb,
  input  logic       late,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [4:0] coarse,
  output logic [2:0] trim,
  output logic [5:0] trim_b,
  output logic [1:0] preset,
  output logic [4:0] ratio,
  output logic       inj_en,
  output logic [4:0] status
);
  logic       clk_rst_n;
  logic       div_rst_n;
  logic       divb_rst_n;

  logic       close;
  logic       restart;
  logic       ready_a;
  logic       ready_b;
  logic       valid_a;
  logic       valid_b;
  logic [9:0] count_a;
  logic [9:0] count_b;

  logic       lost;
  logic       lost_sync;

  logic       band_force;
  logic [4:0] band_forced;
  logic       inj_enable;
  logic       trim_force;
  logic [2:0] trim_forced;
  logic       trim_b_force;
  logic [5:0] trim_b_forced;
  logic       recalibrate;

  logic [2:0] trim_calibrated;
  logic       inj_en_calibrated;
  logic       track_enable;
  logic       track_load;
  logic       track_trusted;
  logic [5:0] track_start;
  logic       nudge_up;
  logic       nudge_down;
  logic [5:0] trim_b_tracked;
  logic       balanced;

  // resets, released on each clock
  talring_reset_sync u_clk_rst  (.clk(clk),  .rst_n(rst_n), .rst_sync_n(clk_rst_n));
  talring_reset_sync u_div_rst  (.clk(div),  .rst_n(rst_n), .rst_sync_n(div_rst_n));
  talring_reset_sync u_divb_rst (.clk(divb), .rst_n(rst_n), .rst_sync_n(divb_rst_n));

  // ring A and ring B counts over the same windows
  talring_count u_count_a (
    .clk(clk), .rst_n(clk_rst_n), .edge_clk(div), .edge_rst_n(div_rst_n),
    .close(close), .restart(restart), .ready(ready_a), .count(count_a), .valid(valid_a)
  );

  talring_count u_count_b (
    .clk(clk), .rst_n(clk_rst_n), .edge_clk(divb), .edge_rst_n(divb_rst_n),
    .close(close), .restart(restart), .ready(ready_b), .count(count_b), .valid(valid_b)
  );

  // lost reference, on ring A's divider clock
  talring_watchdog u_watchdog (
    .clk(clk), .rst_n(clk_rst_n), .div(div), .div_rst_n(div_rst_n),
    .lost(lost), .lost_sync(lost_sync)
  );

  talring_regs u_regs (
    .clk(clk), .rst_n(clk_rst_n),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .status(status), .coarse(coarse), .trim(trim), .trim_b(trim_b),
    .ratio(ratio), .band_force(band_force), .band_forced(band_forced),
    .inj_enable(inj_enable), .trim_force(trim_force), .trim_forced(trim_forced),
    .trim_b_force(trim_b_force), .trim_b_forced(trim_b_forced), .recalibrate(recalibrate)
  );

  talring_calib u_calib (
    .clk(clk), .rst_n(clk_rst_n),
    .recalibrate(recalibrate), .band_force(band_force), .band_forced(band_forced),
    .inj_enable(inj_enable), .trim_b_force(trim_b_force),
    .lost(lost), .lost_sync(lost_sync),
    .ready(ready_a && ready_b), .valid_a(valid_a), .valid_b(valid_b),
    .count_a(count_a), .count_b(count_b), .balanced(balanced), .trim_b(trim_b),
    .close(close), .restart(restart),
    .coarse(coarse), .trim(trim_calibrated), .preset(preset), .inj_en(inj_en_calibrated),
    .track_enable(track_enable), .track_load(track_load), .track_trusted(track_trusted),
    .track_start(track_start),
    .nudge_up(nudge_up), .nudge_down(nudge_down), .status(status)
  );

  talring_track u_track (
    .clk(clk), .rst_n(clk_rst_n), .late(late),
    .enable(track_enable), .trusted(track_trusted), .load(track_load), .start_code(track_start),
    .nudge_up(nudge_up), .nudge_down(nudge_down),
    .code(trim_b_tracked), .balanced(balanced)
  );

  // the watchdog clears injection at once, whatever the reference does
  assign inj_en = inj_en_calibrated && !lost;
  assign trim   = trim_force ? trim_forced : trim_calibrated;
  assign trim_b = trim_b_force ? trim_b_forced : trim_b_tracked;
endmodule
