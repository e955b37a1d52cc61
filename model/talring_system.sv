`timescale 1ps/1fs

module talring_system #(
  parameter PARAMS = "model/params/tt.txt"
) (
  input  logic       rst_n,
  input  logic       ref_run,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [4:0] status,
  input  real        temp_c,
  input  real        offset_pct,
  input  real        offset_b_pct
);
  logic       refclk;
  logic       div;
  logic       divb;
  logic       late;
  logic [4:0] coarse;
  logic [2:0] trim;
  logic [5:0] trim_b;
  logic [1:0] preset;
  logic [4:0] ratio;
  logic       inj_en;
  logic       skip;

  // A bench steps the reference phase by setting ref_step_ps: the next rising
  // edge comes that much later, and the value is then cleared.
  real ref_step_ps = 0.0;

  // reference source; it stops low and restarts with a rising edge
  initial begin
    refclk = 1'b0;
    #1000;
    forever begin
      if (ref_run === 1'b1) begin
        if (ref_step_ps > 0.0) begin
          #(ref_step_ps);
          ref_step_ps = 0.0;
        end
        refclk = 1'b1;
        #(0.5e12 / u_analog.fref);
        refclk = 1'b0;
        #(0.5e12 / u_analog.fref);
      end else begin
        @(ref_run);
      end
    end
  end

  talring_ctrl u_ctrl (
    .clk(refclk), .rst_n(rst_n), .div(div), .divb(divb), .late(late),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .coarse(coarse), .trim(trim), .trim_b(trim_b), .preset(preset), .ratio(ratio),
    .inj_en(inj_en), .skip(skip), .status(status)
  );

  talring_analog #(.PARAMS(PARAMS)) u_analog (
    .refclk(refclk), .coarse(coarse), .trim(trim), .trim_b(trim_b), .preset(preset),
    .ratio(ratio), .inj_en(inj_en), .skip(skip), .div(div), .divb(divb), .late(late),
    .temp_c(temp_c), .offset_pct(offset_pct), .offset_b_pct(offset_b_pct)
  );
endmodule
