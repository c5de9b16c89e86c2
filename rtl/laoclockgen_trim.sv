// Pump code from the trim count
`timescale 1ns / 1ps

module laoclockgen_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [12:0] difference,
  input  logic        rate,
  input  logic        trim_long,
  output logic        done,
  output logic [3:0]  code,
  output logic        clipped
);

  // Sets the bandwidth after trim to 2.0 MHz at typical from the measured pump under pulses,
  // filter and Kv
  localparam int TRIM_K32 = 491;

  // The quotient is round(K / difference) with K = TRIM_K32 x N/32 x window/1024. Both
  // sides are scaled by 32 so that K stays an integer at N = 31.
  localparam int WIDTH = 20;
  localparam logic [WIDTH-1:0] K_N32 = WIDTH'(TRIM_K32 * 32);
  localparam logic [WIDTH-1:0] K_N31 = WIDTH'(TRIM_K32 * 31);
  localparam logic [4:0] CODE_OFFSET = 5'd12;
  localparam logic [4:0] QUOTIENT_LIMIT = 5'd28;

  logic [WIDTH-1:0] k_scaled;
  logic [WIDTH-1:0] remainder;
  logic [WIDTH-1:0] divisor;
  logic [4:0]       quotient;
  logic             running;

  always_comb
    case ({trim_long, rate})
      2'b00: k_scaled = K_N32;
      2'b01: k_scaled = K_N31;
      2'b10: k_scaled = K_N32 << 1;
      default: k_scaled = K_N31 << 1;
    endcase

  // Subtract until the quotient passes the last code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= 5'd0;
      running   <= 1'b0;
      done      <= 1'b0;
      code      <= 4'd0;
      clipped   <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        remainder <= k_scaled + {3'd0, difference, 4'd0};
        divisor   <= {2'd0, difference, 5'd0};
        quotient  <= 5'd0;
        running   <= 1'b1;
      end else if (running) begin
        if (remainder >= divisor && quotient != QUOTIENT_LIMIT) begin
          remainder <= remainder - divisor;
          quotient  <= quotient + 5'd1;
        end else begin
          running <= 1'b0;
          done    <= 1'b1;
          clipped <= quotient < CODE_OFFSET || quotient == QUOTIENT_LIMIT;
          if (quotient < CODE_OFFSET)
            code <= 4'd0;
          else if (quotient == QUOTIENT_LIMIT)
            code <= 4'd15;
          else
            code <= 4'(quotient - CODE_OFFSET);
        end
      end
    end

endmodule
