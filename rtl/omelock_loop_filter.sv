// Type-II loop filter with two gears driving the tracking bank.
module omelock_loop_filter
  import omelock_pkg::*;
(
  input  logic                            clk,
  input  logic                            rst_n,

  input  logic signed [ErrorWidth-1:0]    error2,
  input  logic                            saturated,

  input  logic                            active,
  input  logic                            narrow,
  input  logic                            shift,
  input  logic signed [SeqOffsetWidth-1:0] offset,
  input  logic signed [IntegWidth:0]      integ_change,

  input  logic [CoefWidth-1:0]            alpha_narrow,
  input  logic [CoefWidth-1:0]            rho_narrow,
  input  logic [CoefWidth-1:0]            alpha_wide,
  input  logic [CoefWidth-1:0]            rho_wide,
  input  logic [GainWidth-1:0]            gain,

  input  logic                            load,
  input  logic [TrkWidth-1:0]             load_code,
  input  logic signed [IntegWidth-1:0]    load_integ,
  input  logic                            rescale,
  input  logic [RatioWidth-1:0]           ratio,
  input  logic                            integ_we,
  input  logic [IntegWidth-1:0]           integ_wdata,
  input  logic                            gain_we,

  output logic signed [IntegWidth-1:0]    integ,
  output logic [TrkWidth-1:0]             trk_code,
  output logic [TrkUnits-1:0]             trk
);

  // Every product c e_q >> 15 splits into c e2 + (c O >> 15), exactly, because e2 2^15 is
  // a multiple of 2^15. The second term and G times everything but alpha e2 come from
  // registers a full cycle earlier, so only the short product with the sampled error sits
  // in the half cycle after the falling-edge sample.
  localparam int unsigned CoefOffsetWidth = CoefWidth + SeqOffsetWidth + 1;
  localparam int unsigned BaseWidth       = CoefOffsetWidth - ErrorShift + 2;
  localparam int unsigned GainCoefWidth   = GainWidth + CoefWidth;
  localparam int unsigned ProductWidth    = GainWidth + BaseWidth + 4;
  localparam int unsigned StepWidth       = CoefWidth + ErrorWidth + 2;
  localparam int unsigned SumWidth        = BaseWidth + 2;
  localparam int unsigned ScaledWidth     = SumWidth + RatioWidth + 2;
  localparam int unsigned RhoRatioWidth   = CoefWidth + RatioWidth + 2;

  localparam logic signed [ProductWidth-1:0] RoundHalf = ProductWidth'(1) << (ProductFrac - 1);
  localparam logic signed [SumWidth-1:0] IntegMax = SumWidth'((1 << (IntegWidth - 1)) - 1);
  localparam logic signed [SumWidth-1:0] IntegMin = -SumWidth'(1 << (IntegWidth - 1));
  localparam logic signed [ProductWidth-1:0] SteerMin = -ProductWidth'(TrkMid);
  localparam logic signed [ProductWidth-1:0] SteerMax = ProductWidth'(TrkUnits - TrkMid);
  localparam logic signed [ScaledWidth-1:0] ScaledMax = ScaledWidth'((1 << (IntegWidth - 1)) - 1);
  localparam logic signed [ScaledWidth-1:0] ScaledMin = -ScaledWidth'(1 << (IntegWidth - 1));

  logic signed [IntegWidth-1:0]     integ_q, integ_d;
  logic signed [ResidueWidth-1:0]   residue_q, residue_d;
  logic [TrkWidth-1:0]              trk_code_q, trk_code_d;
  logic [TrkUnits-1:0]              trk_q, trk_d;

  logic [CoefWidth-1:0]             alpha, rho;
  logic signed [CoefWidth:0]        alpha_delta;
  logic [GainCoefWidth-1:0]         gain_alpha;
  logic signed [CoefOffsetWidth-1:0] alpha_offset, rho_offset, delta_offset;
  logic signed [BaseWidth-1:0]      base;
  logic signed [ProductWidth-1:0]   proportional, integral, rounded, steer;
  logic signed [StepWidth-1:0]      step, bump;
  logic signed [SumWidth-1:0]       integ_start, integ_sum;
  logic signed [RatioWidth:0]       ratio_signed;
  logic signed [RhoRatioWidth-1:0]  rho_ratio;
  logic signed [SumWidth-1:0]       stepped_base;
  logic signed [ScaledWidth-1:0]    held_product, stepped_product, top_product, bottom_product;
  logic signed [ScaledWidth-1:0]    load_product, product, scaled;
  logic                             stepping;
  logic signed [SeqOffsetWidth:0]   error_q;
  logic                             error_positive, error_negative, on_rail;
  logic [TrkWidth-1:0]              code_new;
  logic signed [IntegWidth-1:0]     integ_new;
  logic signed [ResidueWidth-1:0]   residue_new;

  assign alpha       = narrow ? alpha_narrow : alpha_wide;
  assign rho         = narrow ? rho_narrow : rho_wide;
  assign alpha_delta = $signed({1'b0, alpha_wide}) - $signed({1'b0, alpha_narrow});

  // OFFSET TERMS
  assign alpha_offset = $signed({1'b0, alpha}) * offset;
  assign rho_offset   = $signed({1'b0, rho}) * offset;
  assign delta_offset = alpha_delta * offset;
  assign integ_start  = SumWidth'(integ_q) + SumWidth'(integ_change);
  assign base         = BaseWidth'(alpha_offset >>> ErrorShift) + BaseWidth'(integ_start);

  // TRACKING CODE
  assign gain_alpha   = GainCoefWidth'(gain) * GainCoefWidth'(alpha);
  assign proportional = $signed({1'b0, gain_alpha}) * error2;
  assign integral     = $signed({1'b0, gain}) * base + ProductWidth'(residue_q);
  assign rounded      = proportional + integral + RoundHalf;
  assign steer        = rounded >>> ProductFrac;

  // v - floor(v + 1/2) is the low ProductFrac bits of v + 1/2 less one half, which is
  // those bits with the top one inverted. It is taken before the clamp.
  assign residue_new = $signed({~rounded[ProductFrac-1], rounded[ProductFrac-2:0]});

  always_comb begin
    if (steer < SteerMin) begin
      code_new = '0;
    end else if (steer > SteerMax) begin
      code_new = TrkWidth'(TrkUnits);
    end else begin
      code_new = TrkWidth'(steer + ProductWidth'(TrkMid));
    end
  end

  // INTEGRATOR
  // The rail test takes the sign of e_q = e2 2^15 + O, the error the filter acts on.
  assign error_q        = (SeqOffsetWidth + 1)'($signed({error2, ErrorShift'(0)})) +
                          (SeqOffsetWidth + 1)'(offset);
  assign error_positive = (error_q > 0);
  assign error_negative = (error_q < 0);
  assign on_rail = ((trk_code_q == TrkWidth'(TrkUnits)) && error_positive) ||
                   ((trk_code_q == '0) && error_negative);
  assign step = $signed({1'b0, rho}) * error2;
  assign bump = alpha_delta * error2;

  assign stepping = !saturated && !on_rail;

  always_comb begin
    integ_sum = integ_start;
    if (stepping) begin
      integ_sum = integ_sum + SumWidth'(step) + SumWidth'(rho_offset >>> ErrorShift);
    end
    if (shift) begin
      integ_sum = integ_sum + SumWidth'(bump) + SumWidth'(delta_offset >>> ErrorShift);
    end
    if (integ_sum > IntegMax) begin
      integ_new = IntegWidth'(IntegMax);
    end else if (integ_sum < IntegMin) begin
      integ_new = IntegWidth'(IntegMin);
    end else begin
      integ_new = IntegWidth'(integ_sum);
    end
  end

  // RESCALE
  // I times G_old / G_new, on the update where G loads, is built from products of registered
  // values and one short product with the sampled error, like TRK, rather than by multiplying
  // the filter's result. The bump never meets a rescale, since only an idle sequencer shifts
  // with the bump, and neither does an ACQ step, which waits for the divider.
  assign ratio_signed    = $signed({1'b0, ratio});
  assign rho_ratio       = $signed({1'b0, rho}) * ratio_signed;
  assign stepped_base    = integ_start + SumWidth'(rho_offset >>> ErrorShift);
  assign held_product    = ScaledWidth'(integ_start) * ratio_signed;
  assign stepped_product = ScaledWidth'(stepped_base) * ratio_signed + ScaledWidth'(rho_ratio) * error2;
  assign top_product     = ScaledWidth'(IntegMax) * ratio_signed;
  assign bottom_product  = ScaledWidth'(IntegMin) * ratio_signed;
  assign load_product    = ScaledWidth'(load_integ) * ratio_signed;

  always_comb begin
    if (load) begin
      product = load_product;
    end else if (!active) begin
      product = held_product;
    end else if (integ_sum > IntegMax) begin
      product = top_product;
    end else if (integ_sum < IntegMin) begin
      product = bottom_product;
    end else if (stepping) begin
      product = stepped_product;
    end else begin
      product = held_product;
    end
    scaled = product >>> RatioFrac;
  end

  // NEXT STATE
  // Order of precedence: the filter's update, a load by the sequencer, the rescale as G
  // loads, then a register write.
  always_comb begin
    integ_d    = integ_q;
    residue_d  = residue_q;
    trk_code_d = trk_code_q;
    if (active) begin
      integ_d    = integ_new;
      residue_d  = residue_new;
      trk_code_d = code_new;
    end
    if (load) begin
      integ_d    = load_integ;
      residue_d  = '0;
      trk_code_d = load_code;
    end

    if (rescale) begin
      if (scaled > ScaledMax) begin
        integ_d = IntegWidth'(ScaledMax);
      end else if (scaled < ScaledMin) begin
        integ_d = IntegWidth'(ScaledMin);
      end else begin
        integ_d = IntegWidth'(scaled);
      end
    end

    if (integ_we) begin
      integ_d   = integ_wdata;
      residue_d = '0;
    end
    if (gain_we) begin
      residue_d = '0;
    end
  end

  always_comb begin
    for (int i = 0; i < TrkUnits; i++) begin
      trk_d[i] = (TrkWidth'(i) < trk_code_d);
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ_q <= '0;
    end else begin
      integ_q <= integ_d;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue_q <= '0;
    end else begin
      residue_q <= residue_d;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk_code_q <= TrkMid;
      trk_q      <= TrkUnits'((1 << TrkMid) - 1);
    end else begin
      trk_code_q <= trk_code_d;
      trk_q      <= trk_d;
    end
  end

  assign integ    = integ_q;
  assign trk_code = trk_code_q;
  assign trk      = trk_q;

endmodule
