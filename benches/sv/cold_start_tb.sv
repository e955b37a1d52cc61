`timescale 1ps/1fs

module cold_start_tb;
  logic       rst_n = 1'b0;
  logic       ref_run = 1'b1;
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [4:0] status;
  real        temp_c;
  real        no_offset = 0.0;

  talring_system u_system (
    .rst_n(rst_n), .ref_run(ref_run), .reg_write(reg_write), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .status(status),
    .temp_c(temp_c), .offset_pct(no_offset), .offset_b_pct(no_offset)
  );

  int  ratio;
  real limit_us, track_us;
  real t_release, t_inj;
  int  trim_b_sum, trim_b_count;

  initial begin
    if (!$value$plusargs("ratio=%d", ratio)) $fatal(1, "cold_start_tb: +ratio= is missing");
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "cold_start_tb: +temp= is missing");
    if (!$value$plusargs("limit_us=%f", limit_us)) $fatal(1, "cold_start_tb: +limit_us= is missing");
    if (!$value$plusargs("track_us=%f", track_us)) $fatal(1, "cold_start_tb: +track_us= is missing");

    // reset released, then the ratio written once the controller's own reset has left
    #20000;
    rst_n = 1'b1;
    t_release = $realtime;
    repeat (4) @(negedge u_system.refclk);
    reg_write = 1'b1;
    reg_addr  = 3'd0;
    reg_wdata = 8'(ratio);
    @(negedge u_system.refclk);
    reg_write = 1'b0;

    fork
      wait (status[2] === 1'b1);
      #(limit_us * 1.0e6);
    join_any
    disable fork;
    if (status[2] !== 1'b1) begin
      $display("inj_us = -1");
      $display("status = %0d", status);
      $finish;
    end
    t_inj = $realtime;
    $display("inj_us = %.4f", (t_inj - t_release) * 1.0e-6);
    $display("ratio = %0d", u_system.ratio);
    $display("band = %0d", u_system.coarse);
    $display("trim = %0d", u_system.trim);
    $display("trim_b_at_inj = %0d", $signed(u_system.trim_b));

    // trim_b over the second half of the time after INJ; LOCKED holds it, so a step shows in the mean
    #(track_us * 0.5e6);
    trim_b_sum = 0;
    trim_b_count = 0;
    repeat (int'(track_us * 0.5e-6 * u_system.u_analog.fref)) begin
      @(posedge u_system.refclk);
      trim_b_sum += $signed(u_system.trim_b);
      trim_b_count++;
    end
    $display("trim_b = %.3f", real'(trim_b_sum) / trim_b_count);
    $display("status_end = %0d", status);
    $display("band_end = %0d", u_system.coarse);
    $display("assertion_failures = %0d", u_system.u_analog.assertion_failures);
    $finish;
  end
endmodule
