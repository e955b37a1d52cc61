module talring_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic [4:0] status,
  input  logic [4:0] coarse,
  input  logic [2:0] trim,
  input  logic [5:0] trim_b,
  output logic [4:0] ratio,
  output logic       band_force,
  output logic [4:0] band_forced,
  output logic       inj_enable,
  output logic       trim_force,
  output logic [2:0] trim_forced,
  output logic       trim_b_force,
  output logic [5:0] trim_b_forced,
  output logic       target_force,
  output logic [3:0] target_forced,
  output logic       recalibrate,
  output logic       retrim
);
  localparam logic [2:0] ADDR_RATIO  = 3'd0;
  localparam logic [2:0] ADDR_BAND   = 3'd1;
  localparam logic [2:0] ADDR_INJ    = 3'd2;
  localparam logic [2:0] ADDR_TRIM   = 3'd3;
  localparam logic [2:0] ADDR_TRIM_B = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;
  localparam logic [2:0] ADDR_CODES  = 3'd6;
  localparam logic [2:0] ADDR_CODE_B = 3'd7;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio         <= 5'd20;
      band_force    <= 1'b0;
      band_forced   <= '0;
      inj_enable    <= 1'b1;
      trim_force    <= 1'b0;
      trim_forced   <= 3'd3;
      trim_b_force  <= 1'b0;
      trim_b_forced <= '0;
      target_force  <= 1'b0;
      target_forced <= '0;
      recalibrate   <= 1'b0;
      retrim        <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      retrim      <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDR_RATIO: begin
            ratio       <= reg_wdata[4:0];
            recalibrate <= 1'b1;
          end
          ADDR_BAND: begin
            band_force  <= reg_wdata[7];
            band_forced <= reg_wdata[4:0];
            recalibrate <= 1'b1;
          end
          ADDR_INJ: begin
            inj_enable    <= reg_wdata[0];
            target_force  <= reg_wdata[7];
            target_forced <= reg_wdata[6:3];
            if (reg_wdata[0]) retrim <= 1'b1;
          end
          ADDR_TRIM: begin
            trim_force  <= reg_wdata[7];
            trim_forced <= reg_wdata[2:0];
          end
          ADDR_TRIM_B: begin
            trim_b_force  <= reg_wdata[7];
            trim_b_forced <= reg_wdata[5:0];
            retrim        <= 1'b1;
          end
          default: ;
        endcase
      end
    end

  always_comb
    case (reg_addr)
      ADDR_RATIO:  reg_rdata = {3'b000, ratio};
      ADDR_BAND:   reg_rdata = {band_force, 2'b00, band_forced};
      ADDR_INJ:    reg_rdata = {target_force, target_forced, 2'b00, inj_enable};
      ADDR_TRIM:   reg_rdata = {trim_force, 4'b0000, trim_forced};
      ADDR_TRIM_B: reg_rdata = {trim_b_force, 1'b0, trim_b_forced};
      ADDR_STATUS: reg_rdata = {3'b000, status};
      ADDR_CODES:  reg_rdata = {trim, coarse};
      ADDR_CODE_B: reg_rdata = {2'b00, trim_b};
      default:     reg_rdata = '0;
    endcase
endmodule
