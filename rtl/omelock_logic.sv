// Loop logic of the PLL: TDC decoding, loop filter, lock detector and registers.
module omelock_logic
  import omelock_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  pd,
  input  logic [TdcStages-1:0]  tdc_q,

  output logic                  arm,
  output logic [BandWidth-1:0]  pvt,
  output logic [BandWidth-1:0]  acq,
  output logic [TrkUnits-1:0]   trk,
  output logic                  lock,
  output logic                  lol,
  output logic                  cal_fail,

  input  logic [AddrWidth-1:0]  addr,
  input  logic [DataWidth-1:0]  wdata,
  input  logic                  we,
  output logic [DataWidth-1:0]  rdata
);

  // Two reference cycles of arm, so that one armed FREF_R edge falls well clear of the
  // edge that raised arm.
  localparam int unsigned ArmPulseCycles = 2;
  localparam int unsigned ArmCountWidth  = $clog2(ArmPulseCycles + 1);

  logic [TdcStages-1:0]          tdc_sample;
  logic [OnesWidth-1:0]          ones;
  logic signed [ErrorWidth-1:0]  error2;
  logic                          saturated;

  logic                          auto_gear_q, arm_hold_q, ones_early_q;
  logic [ArmCountWidth-1:0]      arm_count_q, arm_count_d;
  logic                          arm_hold_d, arm_q;
  logic [CoefWidth-1:0]          alpha_narrow_q, rho_narrow_q, alpha_wide_q, rho_wide_q;
  logic [GainWidth-1:0]          gain_q;
  logic [BandWidth-1:0]          pvt_q, acq_q;
  logic [WideCountWidth-1:0]     wide_cycles_q;
  logic [DataWidth-1:0]          rdata_q, rdata_d;

  logic                          write_ctrl, write_integ, write_gain;
  logic [1:0]                    mode_wdata;
  logic [IntegWidth-1:0]         integ_wdata;
  logic [1:0]                    mode;
  logic                          tracking;
  logic signed [IntegWidth-1:0]  integ;
  logic [TrkWidth-1:0]           trk_code;

  // TDC SAMPLE
  // The word is taken on the falling edge, 4 ns after FREF rises, when every stage has
  // decided. TRK still changes on the next rising edge, one reference cycle after the TDC edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tdc_sample <= TdcMidWord;
    end else begin
      tdc_sample <= tdc_q;
    end
  end

  omelock_tdc_decode u_decode (
    .q          (tdc_sample),
    .ones_early (ones_early_q),
    .ones       (ones),
    .error2     (error2),
    .saturated  (saturated)
  );

  // REGISTER WRITES
  // Port connections below carry plain signals only. Icarus 13 misreads a wildcard-imported
  // package constant inside a port expression, and the name then stays wrong in the module.
  assign write_ctrl  = we && (addr == AddrCtrl);
  assign write_integ = we && (addr == AddrInteg);
  assign write_gain  = we && (addr == AddrGain);
  assign mode_wdata  = wdata[CtrlModeLsb+:2];
  assign integ_wdata = wdata[IntegWidth-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      auto_gear_q  <= 1'b1;
      arm_hold_q   <= 1'b0;
      ones_early_q <= OnesMeanEarly;
    end else if (write_ctrl) begin
      auto_gear_q  <= wdata[CtrlAutoGear];
      arm_hold_q   <= arm_hold_d;
      ones_early_q <= wdata[CtrlOnesEarly];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      alpha_narrow_q <= AlphaNarrowReset;
      rho_narrow_q   <= RhoNarrowReset;
      alpha_wide_q   <= AlphaWideReset;
      rho_wide_q     <= RhoWideReset;
      gain_q         <= GainReset;
      wide_cycles_q  <= WideCyclesReset;
    end else if (we) begin
      case (addr)
        AddrAlphaNarrow: alpha_narrow_q <= wdata[CoefWidth-1:0];
        AddrRhoNarrow:   rho_narrow_q   <= wdata[CoefWidth-1:0];
        AddrAlphaWide:   alpha_wide_q   <= wdata[CoefWidth-1:0];
        AddrRhoWide:     rho_wide_q     <= wdata[CoefWidth-1:0];
        AddrGain:        gain_q         <= wdata[GainWidth-1:0];
        AddrWideCycles:  wide_cycles_q  <= wdata[WideCountWidth-1:0];
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pvt_q <= BandMid;
      acq_q <= BandMid;
    end else if (we) begin
      case (addr)
        AddrPvt: pvt_q <= wdata[BandWidth-1:0];
        AddrAcq: acq_q <= wdata[BandWidth-1:0];
        default: ;
      endcase
    end
  end

  // ARM
  always_comb begin
    arm_hold_d  = write_ctrl ? wdata[CtrlArmHold] : arm_hold_q;
    arm_count_d = (arm_count_q == '0) ? '0 : arm_count_q - 1'b1;
    if (write_ctrl && wdata[CtrlArmPulse]) begin
      arm_count_d = ArmCountWidth'(ArmPulseCycles);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arm_count_q <= '0;
      arm_q       <= 1'b0;
    end else begin
      arm_count_q <= arm_count_d;
      arm_q       <= arm_hold_d || (arm_count_d != '0);
    end
  end

  // LOOP
  omelock_loop_filter u_filter (
    .clk          (clk),
    .rst_n        (rst_n),
    .error2       (error2),
    .saturated    (saturated),
    .pd           (pd),
    .alpha_narrow (alpha_narrow_q),
    .rho_narrow   (rho_narrow_q),
    .alpha_wide   (alpha_wide_q),
    .rho_wide     (rho_wide_q),
    .gain         (gain_q),
    .auto_gear    (auto_gear_q),
    .wide_cycles  (wide_cycles_q),
    .mode_we      (write_ctrl),
    .mode_wdata   (mode_wdata),
    .integ_we     (write_integ),
    .integ_wdata  (integ_wdata),
    .gain_we      (write_gain),
    .mode         (mode),
    .tracking     (tracking),
    .integ        (integ),
    .trk_code     (trk_code),
    .trk          (trk)
  );

  omelock_lock_detect u_lock (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (tracking),
    .error2    (error2),
    .saturated (saturated),
    .lock      (lock),
    .lol       (lol)
  );

  // REGISTER READS
  always_comb begin
    rdata_d = '0;
    case (addr)
      AddrCtrl: begin
        rdata_d[CtrlModeLsb+:2]  = mode;
        rdata_d[CtrlAutoGear]    = auto_gear_q;
        rdata_d[CtrlArmHold]     = arm_hold_q;
        rdata_d[CtrlOnesEarly]   = ones_early_q;
      end
      AddrStatus:      rdata_d = DataWidth'({ones, saturated, cal_fail, lol, lock});
      AddrAlphaNarrow: rdata_d = DataWidth'(alpha_narrow_q);
      AddrRhoNarrow:   rdata_d = DataWidth'(rho_narrow_q);
      AddrAlphaWide:   rdata_d = DataWidth'(alpha_wide_q);
      AddrRhoWide:     rdata_d = DataWidth'(rho_wide_q);
      AddrGain:        rdata_d = DataWidth'(gain_q);
      AddrInteg:       rdata_d = DataWidth'(integ);
      AddrPvt:         rdata_d = DataWidth'(pvt_q);
      AddrAcq:         rdata_d = DataWidth'(acq_q);
      AddrWideCycles:  rdata_d = DataWidth'(wide_cycles_q);
      AddrTrk:         rdata_d = DataWidth'(trk_code);
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign arm      = arm_q;
  assign pvt      = pvt_q;
  assign acq      = acq_q;
  assign cal_fail = 1'b0;
  assign rdata    = rdata_q;

endmodule
