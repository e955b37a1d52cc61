`timescale 1ps/1fs

module tb_params;
  logic refclk = 1'b0;
  logic div, divb, late;
  real  lags [0:7] = '{7.0, 5.0, 105.0, 107.0, -93.0, -95.0, 207.0, -193.0};

  talring_analog u_analog (
    .refclk(refclk), .coarse(5'd10), .trim(3'd3), .trim_b(6'd0), .preset(2'b10), .ratio(5'd20),
    .inj_en(1'b0), .skip(1'b0), .div(div), .divb(divb), .late(late),
    .temp_c(25.0), .offset_pct(0.0), .offset_b_pct(0.0)
  );

  initial begin
    #10;
    $display("PARAMS vdd=%g fref_hz=%g fa_mid_10=%g kv_31=%g lock_range_00=%g r_ohm=%g pfine_pole_hz=%g",
             u_analog.vdd, u_analog.fref, u_analog.fa_mid[10], u_analog.kv[31], u_analog.lock_range[0],
             u_analog.r_ohm, u_analog.pfine_pole_hz);
    $display("SKEW n14=%g n20=%g n24=%g n17=%g n22=%g n12=%g n26=%g", u_analog.skew[0], u_analog.skew[1], u_analog.skew[2],
             u_analog.skew_at(17), u_analog.skew_at(22), u_analog.skew_at(12), u_analog.skew_at(26));
    // the flop's reading at N = 20 against a 200 ps ring B period, lag in ps
    foreach (lags[i])
      $display("LATE lag=%g late=%0d", lags[i], u_analog.reads_late(lags[i] * 1.0e-12, 200.0e-12, 20));
    $finish;
  end
endmodule
