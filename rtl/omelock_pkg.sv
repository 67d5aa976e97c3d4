// Widths, fixed-point formats, register addresses and reset values of the loop logic.
package omelock_pkg;

  // TDC
  localparam int unsigned TdcStages  = 32;
  localparam int unsigned OnesWidth  = 6;   // 0..32
  localparam int unsigned ErrorWidth = 7;   // half steps, -33..+31

  // Reset sample holds 16 ones, so the detectors see no saturation before the first word.
  localparam logic [TdcStages-1:0] TdcMidWord = 32'h0000_ffff;

  // The TDC cell defines which way more ones points. Reset value of CTRL.ones_early.
  localparam logic OnesMeanEarly = 1'b0;

  // FIXED POINT
  localparam int unsigned CoefWidth  = 18;  // alpha, rho: unsigned Q1.17
  localparam int unsigned CoefFrac   = 17;
  localparam int unsigned IntegWidth = 24;  // I, y: signed Q6.18 in TDC steps
  localparam int unsigned IntegFrac  = CoefFrac + 1;
  localparam int unsigned GainWidth  = 16;  // G: unsigned Q8.8 in units per step
  localparam int unsigned GainFrac   = 8;
  localparam int unsigned ProductFrac = IntegFrac + GainFrac;
  localparam int unsigned ResidueWidth = ProductFrac;  // r in [-1/2, 1/2) tracking units

  // TRACKING BANK
  localparam int unsigned TrkUnits   = 16;
  localparam int unsigned TrkWidth   = 5;   // 0..16
  localparam logic [TrkWidth-1:0] TrkMid = 5'd8;
  localparam int unsigned BandWidth  = 5;   // PVT and ACQ codes

  // SEQUENCE LENGTHS
  localparam int unsigned WideCountWidth = 12;

  // LOCK DETECTOR
  localparam int unsigned LockCycles      = 64;
  localparam int unsigned LockErrorMax2   = 4;   // |e| <= 2 steps, in half steps
  localparam int unsigned LolErrorMax2    = 16;  // |e| > 8 steps, in half steps
  localparam int unsigned LolWindow       = 32;
  localparam int unsigned LolWindowHits   = 16;
  localparam int unsigned LolSaturatedRun = 4;

  // REGISTER PORT
  localparam int unsigned AddrWidth = 4;
  localparam int unsigned DataWidth = 24;

  localparam logic [AddrWidth-1:0] AddrCtrl        = 4'h0;
  localparam logic [AddrWidth-1:0] AddrStatus      = 4'h1;
  localparam logic [AddrWidth-1:0] AddrAlphaNarrow = 4'h2;
  localparam logic [AddrWidth-1:0] AddrRhoNarrow   = 4'h3;
  localparam logic [AddrWidth-1:0] AddrAlphaWide   = 4'h4;
  localparam logic [AddrWidth-1:0] AddrRhoWide     = 4'h5;
  localparam logic [AddrWidth-1:0] AddrGain        = 4'h6;
  localparam logic [AddrWidth-1:0] AddrInteg       = 4'h7;
  localparam logic [AddrWidth-1:0] AddrPvt         = 4'h8;
  localparam logic [AddrWidth-1:0] AddrAcq         = 4'h9;
  localparam logic [AddrWidth-1:0] AddrWideCycles  = 4'ha;
  localparam logic [AddrWidth-1:0] AddrTrk         = 4'hb;

  // CTRL fields
  localparam int unsigned CtrlModeLsb   = 0;
  localparam int unsigned CtrlAutoGear  = 2;
  localparam int unsigned CtrlArmHold   = 3;
  localparam int unsigned CtrlArmPulse  = 4;
  localparam int unsigned CtrlOnesEarly = 5;

  typedef enum logic [1:0] {
    ModeHold        = 2'd0,
    ModeTrackWide   = 2'd1,
    ModeTrackNarrow = 2'd2
  } mode_e;

  // RESET VALUES
  localparam logic [CoefWidth-1:0]      AlphaNarrowReset = 18'd9175;   // 0.07
  localparam logic [CoefWidth-1:0]      RhoNarrowReset   = 18'd131;    // 1.0e-3
  localparam logic [CoefWidth-1:0]      AlphaWideReset   = 18'd18350;  // 2 alpha
  localparam logic [CoefWidth-1:0]      RhoWideReset     = 18'd524;    // 4 rho
  localparam logic [GainWidth-1:0]      GainReset        = 16'h1000;   // 16.0
  localparam logic [BandWidth-1:0]      BandMid          = 5'd16;
  localparam logic [WideCountWidth-1:0] WideCyclesReset  = 12'd40;

endpackage
