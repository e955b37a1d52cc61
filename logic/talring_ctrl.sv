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
  output logic       skip,
  output logic [4:0] status
);
  // trim_b codes added to the code where the last gap's reading flips
  localparam logic signed [3:0] TARGET_CODES = 4'sd0;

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
  logic       target_force;
  logic [3:0] target_forced;
  logic       recalibrate;
  logic       retrim;

  logic [2:0] trim_calibrated;
  logic       inj_en_calibrated;
  logic       search_start;
  logic       search_abort;
  logic [5:0] search_from;
  logic       search_done;
  logic       search_at_end;
  logic       search_skip;
  logic [5:0] trim_b_searched;
  logic signed [3:0] target;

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
    .trim_b_force(trim_b_force), .trim_b_forced(trim_b_forced),
    .target_force(target_force), .target_forced(target_forced),
    .recalibrate(recalibrate), .retrim(retrim)
  );

  talring_calib u_calib (
    .clk(clk), .rst_n(clk_rst_n),
    .recalibrate(recalibrate), .band_force(band_force), .band_forced(band_forced),
    .inj_enable(inj_enable), .trim_b_force(trim_b_force),
    .lost(lost), .lost_sync(lost_sync),
    .ready(ready_a && ready_b), .valid_a(valid_a), .valid_b(valid_b),
    .count_a(count_a), .count_b(count_b),
    .retrim(retrim), .skip(skip), .search_done(search_done), .search_at_end(search_at_end),
    .trim_b(trim_b),
    .close(close), .restart(restart),
    .coarse(coarse), .trim(trim_calibrated), .preset(preset), .inj_en(inj_en_calibrated),
    .search_start(search_start), .search_abort(search_abort), .search_from(search_from),
    .status(status)
  );

  talring_trim u_trim (
    .clk(clk), .rst_n(clk_rst_n), .late(late),
    .start(search_start), .abort(search_abort), .start_code(search_from),
    .target(target),
    .code(trim_b_searched), .skip(search_skip),
    .done(search_done), .at_end(search_at_end)
  );

  // the watchdog clears injection at once, whatever the reference does
  assign inj_en = inj_en_calibrated && !lost;
  assign skip   = search_skip;
  assign target = target_force ? $signed(target_forced) : TARGET_CODES;
  assign trim   = trim_force ? trim_forced : trim_calibrated;
  assign trim_b = trim_b_force ? trim_b_forced : trim_b_searched;
endmodule
