// Thermometer decoder for the TDC word with single-bubble correction.
module omelock_tdc_decode
  import omelock_pkg::*;
(
  input  logic [TdcStages-1:0]         q,
  input  logic                         ones_early,
  output logic [OnesWidth-1:0]         ones,
  output logic signed [ErrorWidth-1:0] error2,
  output logic                         saturated
);

  logic [TdcStages-1:0] corrected;
  logic signed [ErrorWidth-1:0] raw2;

  // BUBBLE CORRECTION
  // Each stage takes the majority of itself and its two neighbours. The end stages
  // repeat themselves as the missing neighbour, so a clean word passes unchanged.
  always_comb begin
    corrected[0] = q[0];
    corrected[TdcStages-1] = q[TdcStages-1];
    for (int i = 1; i < TdcStages - 1; i++) begin
      corrected[i] = (q[i-1] & q[i]) | (q[i] & q[i+1]) | (q[i-1] & q[i+1]);
    end
  end

  // ONES COUNT
  always_comb begin
    ones = '0;
    for (int i = 0; i < TdcStages; i++) begin
      ones = ones + OnesWidth'(corrected[i]);
    end
  end

  // SIGNED ERROR
  // Positive error2 means FDIV is late. Mid-rise, so error2 is odd and never zero.
  // 2 ones - 33 wraps into the right two's complement value in ErrorWidth bits.
  assign raw2 = $signed({ones, 1'b0} - ErrorWidth'(TdcStages + 1));
  assign error2 = ones_early ? -raw2 : raw2;
  assign saturated = (ones == '0) || (ones == OnesWidth'(TdcStages));

endmodule
