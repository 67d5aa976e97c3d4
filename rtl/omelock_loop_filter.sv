// Type-II loop filter with two gears driving the tracking bank.
module omelock_loop_filter
  import omelock_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,

  input  logic signed [ErrorWidth-1:0]  error2,
  input  logic                          saturated,
  input  logic                          pd,

  input  logic [CoefWidth-1:0]          alpha_narrow,
  input  logic [CoefWidth-1:0]          rho_narrow,
  input  logic [CoefWidth-1:0]          alpha_wide,
  input  logic [CoefWidth-1:0]          rho_wide,
  input  logic [GainWidth-1:0]          gain,
  input  logic                          auto_gear,
  input  logic [WideCountWidth-1:0]     wide_cycles,

  input  logic                          mode_we,
  input  logic [1:0]                    mode_wdata,
  input  logic                          integ_we,
  input  logic [IntegWidth-1:0]         integ_wdata,
  input  logic                          gain_we,

  output logic [1:0]                    mode,
  output logic                          tracking,
  output logic signed [IntegWidth-1:0]  integ,
  output logic [TrkWidth-1:0]           trk_code,
  output logic [TrkUnits-1:0]           trk
);

  localparam int unsigned GainCoefWidth = GainWidth + CoefWidth;
  localparam int unsigned ProductWidth  = GainCoefWidth + ErrorWidth + 3;
  localparam int unsigned StepWidth     = CoefWidth + ErrorWidth + 2;
  localparam int unsigned SumWidth      = StepWidth + 1;

  localparam logic signed [ProductWidth-1:0] RoundHalf = ProductWidth'(1) << (ProductFrac - 1);
  localparam logic signed [SumWidth-1:0] IntegMax = SumWidth'((1 << (IntegWidth - 1)) - 1);
  localparam logic signed [SumWidth-1:0] IntegMin = -SumWidth'(1 << (IntegWidth - 1));
  localparam logic signed [ProductWidth-1:0] SteerMin = -ProductWidth'(TrkMid);
  localparam logic signed [ProductWidth-1:0] SteerMax = ProductWidth'(TrkUnits - TrkMid);

  logic [1:0]                      mode_q, mode_d;
  logic [WideCountWidth-1:0]       wide_count_q, wide_count_d;
  logic signed [IntegWidth-1:0]    integ_q, integ_d;
  logic [TrkWidth-1:0]             trk_code_q, trk_code_d;
  logic [TrkUnits-1:0]             trk_q, trk_d;
  logic signed [ResidueWidth-1:0]  residue_q, residue_d;

  logic                            wide, narrow, active, shift;
  logic [CoefWidth-1:0]            alpha, rho;
  logic [GainCoefWidth-1:0]        gain_alpha;
  logic signed [ProductWidth-1:0]  proportional, integral, rounded, steer;
  logic signed [CoefWidth:0]       alpha_delta;
  logic signed [StepWidth-1:0]     step, bump;
  logic signed [SumWidth-1:0]      integ_sum;
  logic                            on_rail;

  // GEAR
  assign wide   = (mode_q == ModeTrackWide);
  assign narrow = (mode_q == ModeTrackNarrow);
  assign active = (wide || narrow) && !pd;
  assign alpha  = narrow ? alpha_narrow : alpha_wide;
  assign rho    = narrow ? rho_narrow : rho_wide;

  always_comb begin
    mode_d = mode_q;
    if (mode_we) begin
      mode_d = mode_wdata;
    end else if (active && wide && auto_gear &&
                 (WideCountWidth + 1)'(wide_count_q) + 1'b1 >= (WideCountWidth + 1)'(wide_cycles)) begin
      mode_d = ModeTrackNarrow;
    end
    shift = active && wide && (mode_d == ModeTrackNarrow);
  end

  always_comb begin
    wide_count_d = wide_count_q;
    if (mode_we || !wide) begin
      wide_count_d = '0;
    end else if (active && !(&wide_count_q)) begin
      wide_count_d = wide_count_q + 1'b1;
    end
  end

  // TRACKING CODE
  // G alpha, G I and the residue come from registers a full cycle earlier. Only the short
  // product with the error sits in the half cycle after the falling-edge sample.
  assign gain_alpha   = GainCoefWidth'(gain) * GainCoefWidth'(alpha);
  assign proportional = $signed({1'b0, gain_alpha}) * error2;
  assign integral     = $signed({1'b0, gain}) * integ_q + ProductWidth'(residue_q);
  assign rounded      = proportional + integral + RoundHalf;
  assign steer        = rounded >>> ProductFrac;

  // RESIDUE
  // v - floor(v + 1/2) is the low ProductFrac bits of v + 1/2 less one half, which is
  // those bits with the top one inverted. It is taken before the clamp.
  always_comb begin
    residue_d = residue_q;
    if (active) begin
      residue_d = $signed({~rounded[ProductFrac-1], rounded[ProductFrac-2:0]});
    end
    if (integ_we || gain_we) begin
      residue_d = '0;
    end
  end

  always_comb begin
    if (steer < SteerMin) begin
      trk_code_d = '0;
    end else if (steer > SteerMax) begin
      trk_code_d = TrkWidth'(TrkUnits);
    end else begin
      trk_code_d = TrkWidth'(steer + ProductWidth'(TrkMid));
    end
    if (!active) begin
      trk_code_d = trk_code_q;
    end
  end

  always_comb begin
    for (int i = 0; i < TrkUnits; i++) begin
      trk_d[i] = (TrkWidth'(i) < trk_code_d);
    end
  end

  // INTEGRATOR
  // The rail test uses the code now applied to the bank, so I stops the cycle after TRK lands.
  assign on_rail = ((trk_code_q == TrkWidth'(TrkUnits)) && (error2 > 0)) ||
                   ((trk_code_q == '0) && (error2 < 0));
  assign step = $signed({1'b0, rho}) * error2;
  assign alpha_delta = $signed({1'b0, alpha_wide}) - $signed({1'b0, alpha_narrow});
  assign bump = alpha_delta * error2;

  always_comb begin
    integ_sum = SumWidth'(integ_q);
    if (!saturated && !on_rail) begin
      integ_sum = integ_sum + SumWidth'(step);
    end
    if (shift) begin
      integ_sum = integ_sum + SumWidth'(bump);
    end

    if (integ_we) begin
      integ_d = integ_wdata;
    end else if (!active) begin
      integ_d = integ_q;
    end else if (integ_sum > IntegMax) begin
      integ_d = IntegWidth'(IntegMax);
    end else if (integ_sum < IntegMin) begin
      integ_d = IntegWidth'(IntegMin);
    end else begin
      integ_d = IntegWidth'(integ_sum);
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_q       <= ModeHold;
      wide_count_q <= '0;
    end else begin
      mode_q       <= mode_d;
      wide_count_q <= wide_count_d;
    end
  end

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

  assign mode     = mode_q;
  assign tracking = active;
  assign integ    = integ_q;
  assign trk_code = trk_code_q;
  assign trk      = trk_q;

endmodule
