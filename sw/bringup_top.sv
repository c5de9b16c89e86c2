`timescale 1ps/1fs
// Bring-up top on the PLL model
module bringup_top (
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       clk_logic,
  output int         assertions
);
  pll_model pll (
    .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .lock(lock), .clk_logic(clk_logic)
  );

  assign assertions = pll.assertions;
endmodule
