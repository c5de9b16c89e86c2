// Register block
`timescale 1ns / 1ps

module laoclockgen_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata,

  output logic        enable,
  output logic        start,
  output logic        auto_relock,
  output logic        manual,
  output logic        rate,
  output logic        band_long,
  output logic        trim_long,
  output logic [3:0]  band_manual,
  output logic [3:0]  pump_manual,

  input  logic        lock,
  input  logic        loss_of_lock,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        busy,
  input  logic [3:0]  band,
  input  logic [3:0]  code,
  input  logic [15:0] kvcount
);

  localparam logic [3:0] ADDR_CTRL       = 4'd0;
  localparam logic [3:0] ADDR_RATE       = 4'd1;
  localparam logic [3:0] ADDR_STATUS     = 4'd2;
  localparam logic [3:0] ADDR_BAND       = 4'd3;
  localparam logic [3:0] ADDR_PUMP       = 4'd4;
  localparam logic [3:0] ADDR_WINDOWS    = 4'd5;
  localparam logic [3:0] ADDR_KVCOUNT_LO = 4'd6;
  localparam logic [3:0] ADDR_KVCOUNT_HI = 4'd7;

  logic [7:0] kvcount_lo;
  logic [7:0] kvcount_hi;
  logic       unused_wdata;

  assign {kvcount_hi, kvcount_lo} = kvcount;
  assign unused_wdata = &{1'b0, reg_wdata[7:4]};

  // Write port
  // BAND and PUMP take writes in any mode, so they can be set before a manual start. They
  // read back the band and code in use.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b0;
      start       <= 1'b0;
      auto_relock <= 1'b0;
      manual      <= 1'b0;
      rate        <= 1'b0;
      band_long   <= 1'b0;
      trim_long   <= 1'b0;
      band_manual <= 4'd0;
      pump_manual <= 4'd0;
    end else begin
      start <= 1'b0;
      if (reg_write)
        case (reg_addr)
          ADDR_CTRL: begin
            enable      <= reg_wdata[0];
            start       <= reg_wdata[1];
            auto_relock <= reg_wdata[2];
            manual      <= reg_wdata[3];
          end
          ADDR_RATE:    rate <= reg_wdata[0];
          ADDR_BAND:    band_manual <= reg_wdata[3:0];
          ADDR_PUMP:    pump_manual <= reg_wdata[3:0];
          ADDR_WINDOWS: {trim_long, band_long} <= reg_wdata[1:0];
          default: ;
        endcase
    end

  // Read data follows reg_addr within the cycle
  always_comb
    case (reg_addr)
      ADDR_CTRL:       reg_rdata = {4'd0, manual, auto_relock, 1'b0, enable};
      ADDR_RATE:       reg_rdata = {7'd0, rate};
      ADDR_STATUS:     reg_rdata = {3'd0, busy, cal_fail, cal_done, loss_of_lock, lock};
      ADDR_BAND:       reg_rdata = {4'd0, band};
      ADDR_PUMP:       reg_rdata = {4'd0, code};
      ADDR_WINDOWS:    reg_rdata = {6'd0, trim_long, band_long};
      ADDR_KVCOUNT_LO: reg_rdata = kvcount_lo;
      ADDR_KVCOUNT_HI: reg_rdata = kvcount_hi;
      default:         reg_rdata = 8'd0;
    endcase

endmodule
