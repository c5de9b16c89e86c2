// Reset test of laoclockgen_logic
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real CLK_HALF_NS = 6.4;
  localparam real DIV_HALF_NS = 1.6;

  logic       clk_logic;
  logic       rst_n;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       divhalf;
  logic       lockwin;
  logic       b0, b1, b2, b3;
  logic       c0, c1, c2, c3;
  logic       p0, p1, p2, p3, s0, s1;
  logic       en;
  logic       loopen;
  logic       tap0, tap1;

  logic       clocks_on;
  int         unknowns;

  laoclockgen_logic dut (.*);

  // Run both clocks once inputs are defined
  initial begin
    clk_logic = 1'bx;
    wait (clocks_on);
    clk_logic = 1'b0;
    forever #(CLK_HALF_NS) clk_logic = ~clk_logic;
  end

  initial begin
    divhalf = 1'bx;
    wait (clocks_on);
    #0.7 divhalf = 1'b0;
    forever #(DIV_HALF_NS) divhalf = ~divhalf;
  end

  function automatic int count_unknown(input logic [18:0] pins, input logic [7:0] rdata);
    int total = 0;
    for (int i = 0; i < 19; i++)
      if ($isunknown(pins[i]))
        total++;
    for (int i = 0; i < 8; i++)
      if ($isunknown(rdata[i]))
        total++;
    return total;
  endfunction

  function automatic logic [18:0] pins();
    return {lock, b3, b2, b1, b0, c3, c2, c1, c0, p3, p2, p1, p0, s1, s0, en, loopen, tap1, tap0};
  endfunction

  initial begin
    int during;

    // Start with every input unknown
    clocks_on = 1'b0;
    rst_n     = 1'bx;
    reg_addr  = 4'bx;
    reg_wdata = 8'bx;
    reg_write = 1'bx;
    lockwin   = 1'bx;
    #20;
    $display("reset: inputs unknown for 20 ns");

    // Assert reset, then define the inputs
    rst_n = 1'b0;
    #10;
    reg_addr  = 4'd0;
    reg_wdata = 8'd0;
    reg_write = 1'b0;
    lockwin   = 1'b0;
    clocks_on = 1'b1;
    #200;
    during = count_unknown(pins(), reg_rdata);
    $display("reset: unknown output bits while reset is asserted: %0d", during);

    // Release between clock edges and run a few cycles
    @(negedge clk_logic);
    #3.1 rst_n = 1'b1;
    $display("reset: released at %0.1f ns", $realtime);
    repeat (8) @(posedge clk_logic);
    #1;

    // Count unknown bits on every output, reading each address
    unknowns = 0;
    for (int address = 0; address < 16; address++) begin
      int found;
      reg_addr = address[3:0];
      #1;
      found = count_unknown(address == 0 ? pins() : 19'd0, reg_rdata);
      if (found != 0)
        $display("reset: address %0d: %0d unknown bits (pins %b, reg_rdata %b)", address, found, pins(), reg_rdata);
      unknowns += found;
    end
    $display("reset: checked 19 pins and reg_rdata at 16 addresses");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
