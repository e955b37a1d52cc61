`timescale 1ps/1fs

module tb_reset;
  logic       clk;
  logic       rst_n;
  logic       div;
  logic       divb;
  logic       late;
  logic       reg_write;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  wire  [7:0] reg_rdata;
  wire  [4:0] coarse;
  wire  [2:0] trim;
  wire  [5:0] trim_b;
  wire  [1:0] preset;
  wire  [4:0] ratio;
  wire        inj_en;
  wire        skip;
  wire  [4:0] status;

  bit     clk_on = 0;
  bit     div_on = 0;
  integer unknowns = 0;

  talring_ctrl dut (
    .clk(clk), .rst_n(rst_n), .div(div), .divb(divb), .late(late),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .coarse(coarse), .trim(trim), .trim_b(trim_b), .preset(preset), .ratio(ratio),
    .inj_en(inj_en), .skip(skip), .status(status)
  );

  always #2000 if (clk_on) clk = !clk;
  always #1950 if (div_on) begin
    div = !div;
    divb = !divb;
  end

  // every output bit that is not 0 or 1 counts
  task automatic sample(input string when);
    logic [35:0] outputs;
    integer here;
    outputs = {reg_rdata, coarse, trim, trim_b, preset, ratio, inj_en, skip, status};
    here = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) here++;
    unknowns += here;
    $display("RESET %s unknown_bits=%0d coarse=%b trim=%b trim_b=%b preset=%b ratio=%b inj_en=%b skip=%b status=%b rdata=%b",
             when, here, coarse, trim, trim_b, preset, ratio, inj_en, skip, status, reg_rdata);
  endtask

  initial begin
    clk = 1'bx;
    div = 1'bx;
    divb = 1'bx;
    late = 1'bx;
    rst_n = 1'bx;
    reg_write = 1'bx;
    reg_addr = 3'bxxx;
    reg_wdata = 8'hxx;
    #1000;

    // reset with every clock stopped and every input unknown
    rst_n = 1'b0;
    #1000;
    reg_addr = 3'd5;
    #1;
    sample("asserted_no_clocks");

    // clocks running, reset held
    clk = 1'b0;
    div = 1'b0;
    divb = 1'b1;
    late = 1'b0;
    reg_write = 1'b0;
    reg_wdata = 8'h00;
    clk_on = 1;
    div_on = 1;
    #40000;
    sample("asserted_clocks");

    // released
    rst_n = 1'b1;
    #100000;
    sample("released");
    for (int a = 0; a < 8; a++) begin
      reg_addr = a[2:0];
      #1;
      sample($sformatf("read_%0d", a));
    end

    // reference stopped with the divider running, then a second reset
    clk_on = 0;
    #100000;
    sample("reference_stopped");
    rst_n = 1'b0;
    #1000;
    sample("reset_reference_stopped");
    if (inj_en !== 1'b0 || skip !== 1'b0) unknowns++;

    $display("RESET END unknowns=%0d", unknowns);
    $finish;
  end
endmodule
