`timescale 1ps/1fs

// Ring B's lock range in the model at one band and ratio, by bisection on each side. The
// preset holds ring A at 0.50 vdd, each trial starts ring B at its lock phase, and a trial
// holds when ring B slips no cycle over its periods. A ring B 1e-5 outside its range at
// N = 20 slips within about 400 periods.
module tb_lock_range;
  localparam int TRIALS = 16;
  localparam int PERIODS = 400;

  logic       refclk = 1'b0;
  logic [4:0] coarse;
  logic [4:0] ratio;
  wire        div, divb, late;
  real        offset_b_pct = 0.0;
  real        temp_c;
  int         band, ratio_n;

  talring_analog u_analog (
    .refclk(refclk), .coarse(coarse), .trim(3'd0), .trim_b(6'd0), .preset(2'b10), .ratio(ratio),
    .inj_en(1'b1), .skip(1'b0), .div(div), .divb(divb), .late(late),
    .temp_c(temp_c), .offset_pct(0.0), .offset_b_pct(offset_b_pct)
  );

  // the reference starts once the model has read a positive fref
  initial begin
    #1;
    if (!(u_analog.fref > 0.0)) $fatal(1, "tb_lock_range: no reference frequency");
    forever #(0.5e12 / u_analog.fref) refclk = ~refclk;
  end

  real base_eps;

  // whether ring B holds its lock eps from N fref, from its lock phase
  task automatic trial(input real eps, output bit held);
    integer slips;
    offset_b_pct = ((1.0 + eps) / (1.0 + base_eps) - 1.0) * 100.0;
    @(posedge refclk);
    #1;
    u_analog.pos_b = $floor(u_analog.pos_b) + 0.5;
    // the first pulse after the new start is not compared with the last
    repeat (2) @(posedge refclk);
    slips = u_analog.slips_b;
    repeat (PERIODS) @(posedge refclk);
    held = u_analog.slips_b == slips;
  endtask

  task automatic side_edge(input real sign, output real found);
    real low, high, middle;
    bit  held;
    low = 0.0;
    high = 0.6 / ratio_n;
    for (int i = 0; i < TRIALS; i++) begin
      middle = 0.5 * (low + high);
      trial(sign * middle, held);
      if (held) low = middle;
      else high = middle;
    end
    found = low;
  endtask

  initial begin
    real fast, slow;
    if (!$value$plusargs("band=%d", band)) $fatal(1, "tb_lock_range: +band= is missing");
    if (!$value$plusargs("ratio=%d", ratio_n)) $fatal(1, "tb_lock_range: +ratio= is missing");
    coarse = band[4:0];
    ratio = ratio_n[4:0];
    #2;
    temp_c = u_analog.temp_fit;
    // ring B's own offset at this band with no extra offset, seen at a reference edge
    repeat (4) @(posedge refclk);
    #1;
    base_eps = u_analog.eps_b;
    side_edge(1.0, fast);
    side_edge(-1.0, slow);
    $display("lock_fast = %.8f", fast);
    $display("lock_slow = %.8f", slow);
    $display("share = %.6f", u_analog.share[band]);
    $display("assertion_failures = %0d", u_analog.assertion_failures);
    $finish;
  end
endmodule
