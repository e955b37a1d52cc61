`timescale 1ps/1fs

module step_tb;
  logic       refclk = 1'b0;
  logic [4:0] coarse;
  logic [2:0] trim;
  logic [5:0] trim_b;
  logic [1:0] preset = 2'b00;
  logic [4:0] ratio;
  logic       inj_en = 1'b0;
  logic       div, divb, late;
  real        temp_c;
  real        no_offset = 0.0;

  talring_analog u_analog (
    .refclk(refclk), .coarse(coarse), .trim(trim), .trim_b(trim_b), .preset(preset),
    .ratio(ratio), .inj_en(inj_en), .skip(1'b0), .div(div), .divb(divb), .late(late),
    .temp_c(temp_c), .offset_pct(no_offset), .offset_b_pct(no_offset)
  );

  int  band, pump_trim, ring_b_trim, ratio_n, cycles;
  real lock_v, step_ps, first_ps, period_ps;

  // each edge of ring A's divider as the detector sees it, before the output delay
  always @(u_analog.edges_a)
    if (u_analog.edges_a > 0) $display("ring_edge = %.6f", $realtime);

  initial begin
    if (!$value$plusargs("band=%d", band)) $fatal(1, "step_tb: +band= is missing");
    if (!$value$plusargs("trim=%d", pump_trim)) $fatal(1, "step_tb: +trim= is missing");
    if (!$value$plusargs("trim_b=%d", ring_b_trim)) $fatal(1, "step_tb: +trim_b= is missing");
    if (!$value$plusargs("ratio=%d", ratio_n)) $fatal(1, "step_tb: +ratio= is missing");
    if (!$value$plusargs("lock=%f", lock_v)) $fatal(1, "step_tb: +lock= is missing");
    if (!$value$plusargs("step_ps=%f", step_ps)) $fatal(1, "step_tb: +step_ps= is missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "step_tb: +cycles= is missing");
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "step_tb: +temp= is missing");
    coarse = 5'(band);
    trim   = 3'(pump_trim);
    trim_b = 6'(ring_b_trim);
    ratio  = 5'(ratio_n);

    // start in lock at the model's own lock voltage, ring A's divided edge a step ahead of the reference
    #1;
    period_ps = 1.0e12 / u_analog.fref;
    first_ps  = 2.0 * period_ps;
    u_analog.t_state = $realtime * 1.0e-12;
    u_analog.vctrl   = lock_v;
    u_analog.vc1     = lock_v;
    u_analog.vlag    = lock_v;
    u_analog.pos_a   = ratio_n - ratio_n * (first_ps - step_ps - $realtime) / period_ps;
    u_analog.external_events = u_analog.external_events + 1;

    #(first_ps - $realtime);
    repeat (cycles) begin
      refclk = 1'b1;
      $display("ref_edge = %.6f", $realtime);
      #(period_ps / 2.0);
      refclk = 1'b0;
      #(period_ps / 2.0);
    end
    $display("assertion_failures = %0d", u_analog.assertion_failures);
    $finish;
  end
endmodule
