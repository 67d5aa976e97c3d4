// Restoring divider that decides one quotient bit an update, most significant first.
module omelock_divider
  import omelock_pkg::*;
(
  input  logic                           clk,
  input  logic                           rst_n,

  input  logic                           load,
  input  logic [DividendWidth-1:0]       dividend,
  input  logic [DivisorWidth-1:0]        divisor,

  input  logic                           step,
  input  logic [$clog2(QuotientWidth)-1:0] position,

  output logic [QuotientWidth-1:0]       quotient
);

  localparam int unsigned WideWidth = DivisorWidth + QuotientWidth;

  logic [DividendWidth-1:0] remainder_q, remainder_d;
  logic [DivisorWidth-1:0]  divisor_q;
  logic [QuotientWidth-1:0] quotient_q, quotient_d;
  logic                     overflow_q;
  logic [WideWidth-1:0]     shifted;
  logic                     take;

  assign shifted = WideWidth'(divisor_q) << position;
  assign take    = (WideWidth'(remainder_q) >= shifted);

  // A quotient too wide for its register reads as all ones. Every user of the quotient
  // compares or clamps it with a bound below that, so the result is the same as exact.
  always_comb begin
    remainder_d = remainder_q;
    quotient_d  = quotient_q;
    if (step && take) begin
      remainder_d = DividendWidth'(WideWidth'(remainder_q) - shifted);
      quotient_d  = quotient_q | (QuotientWidth'(1) << position);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder_q <= '0;
      divisor_q   <= '0;
      quotient_q  <= '0;
      overflow_q  <= 1'b0;
    end else if (load) begin
      remainder_q <= dividend;
      divisor_q   <= divisor;
      quotient_q  <= '0;
      overflow_q  <= ((DividendWidth + 1)'(dividend) >= ((DividendWidth + 1)'(divisor) << QuotientWidth));
    end else begin
      remainder_q <= remainder_d;
      quotient_q  <= quotient_d;
    end
  end

  assign quotient = overflow_q ? '1 : quotient_d;

endmodule
