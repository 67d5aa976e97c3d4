// Widths, fixed-point formats, register addresses and reset values of the loop logic.
package omelock_pkg;

  // TDC
  localparam int unsigned TdcStages  = 32;
  localparam int unsigned OnesWidth  = 6;   // 0..32
  localparam int unsigned ErrorWidth = 7;   // half steps, -33..+31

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
  localparam int unsigned OffsetFrac   = 16;  // phase offset O: Q.16 TDC steps
  localparam int unsigned OffsetWidth  = 22;  // as read back
  localparam int unsigned SeqOffsetWidth = 26; // held, so that no setting can wrap it
  localparam int unsigned OffsetReach  = 24;  // the filter's view, |O| below 72 steps
  localparam int unsigned ErrorShift   = OffsetFrac - 1;
  localparam int unsigned RateWidth    = 16;  // ramp rates: unsigned Q0.16 steps a cycle

  // TRACKING BANK
  localparam int unsigned TrkUnits   = 16;
  localparam int unsigned TrkWidth   = 5;   // 0..16
  localparam logic [TrkWidth-1:0] TrkMid = 5'd8;
  localparam int unsigned BandWidth  = 5;   // PVT and ACQ codes

  // TDC REFERENCE DITHER
  localparam int unsigned DitherBits = 3;   // eight sub-steps over one TDC step
  localparam logic [DitherBits-1:0] DitherIdle = 3'd4;  // held outside the narrow gear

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
  localparam logic [AddrWidth-1:0] AddrSeqState    = 4'hc;
  localparam logic [AddrWidth-1:0] AddrSeqIndex    = 4'hd;
  localparam logic [AddrWidth-1:0] AddrSeqData     = 4'he;
  localparam logic [AddrWidth-1:0] AddrOffset      = 4'hf;

  // CTRL fields
  localparam int unsigned CtrlModeLsb   = 0;
  localparam int unsigned CtrlAutoGear  = 2;
  localparam int unsigned CtrlArmHold   = 3;
  localparam int unsigned CtrlArmPulse  = 4;
  localparam int unsigned CtrlOnesEarly = 5;
  localparam int unsigned CtrlStart     = 6;
  localparam int unsigned CtrlRelock    = 7;
  localparam int unsigned SeqCauseLsb   = 5;  // SEQ_STATE bits 7:5

  typedef enum logic [1:0] {
    ModeHold        = 2'd0,
    ModeTrackWide   = 2'd1,
    ModeTrackNarrow = 2'd2
  } mode_e;

  // SEQUENCER
  typedef enum logic [4:0] {
    StateIdle       = 5'd0,
    StateStart      = 5'd1,
    StateBand       = 5'd2,
    StateAcquire    = 5'd3,
    StatePark       = 5'd4,
    StateRampOut    = 5'd5,
    StateRampBack   = 5'd6,
    StateUnwind     = 5'd7,
    StateTrack      = 5'd8,
    StateRestart    = 5'd9,
    StateRecapture  = 5'd10,
    StateRelockWide = 5'd11,
    StateFail       = 5'd12
  } seq_state_e;

  typedef enum logic [1:0] {
    CauseNone      = 2'd0,
    CausePvtRail   = 2'd1,
    CauseGainRange = 2'd2,
    CauseRampRail  = 2'd3
  } fail_cause_e;

  localparam int unsigned PvtBits         = BandWidth;
  localparam logic [BandWidth-1:0] BandTop = 5'd31;
  localparam int unsigned RealignWait     = 2;   // updates after the one that raises arm
  localparam int unsigned ArmPulseCycles  = 2;
  localparam int unsigned CountWidth      = 8;
  localparam int unsigned RampRetries     = 2;
  localparam int unsigned DivideCycles    = 24;  // one quotient bit an update
  localparam int unsigned QuotientWidth   = DivideCycles;
  localparam int unsigned DividendWidth   = 41;
  localparam int unsigned DivisorWidth    = 18;
  localparam int unsigned RatioFrac       = 14;  // G_old / G_new, Q6.14
  localparam int unsigned RatioWidth      = 20;
  localparam int unsigned UnitsFrac       = 8;   // ACQ_UNITS, Q4.8
  localparam int unsigned LockWaitWidth   = 10;
  localparam int unsigned TrackRailCycles = 4;   // TRK held on a rail asks for an ACQ step
  localparam int unsigned StoreHoldCycles = 64;  // lock after a step in lock before it is stored
  localparam int unsigned SeqIndexWidth   = 5;

  // Settings reached through SEQ_INDEX and SEQ_DATA, in index order.
  typedef struct packed {
    logic [7:0]             start_cycles;
    logic [7:0]             restart_cycles;
    logic [1:0]             band_window;
    logic [5:0]             acq_settle;
    logic [2:0]             acq_average_log2;
    logic [5:0]             acq_rail_cycles;
    logic [RateWidth-1:0]   ramp_rate;
    logic [RateWidth-1:0]   unwind_rate;
    logic [3:0]             park_offset;
    logic [7:0]             park_cycles;
    logic [7:0]             ramp_settle;
    logic [2:0]             average_log2;
    logic [3:0]             rail_margin;
    logic [GainWidth-1:0]   gain_min;
    logic [GainWidth-1:0]   gain_max;
    logic [11:0]            acq_units;
    logic [2:0]             drift_units;
    logic [7:0]             relock_wide;
    logic [4:0]             relock_capture;
    logic [7:0]             relock_acq_limit;
    logic [9:0]             lock_timeout;
    logic [BandWidth-1:0]   stored_pvt;
    logic [BandWidth-1:0]   stored_acq;
    logic [IntegWidth-1:0]  acq_integ;
    logic [7:0]             narrow_delay;
    logic [GainWidth-1:0]   start_gain;
  } settings_t;

  localparam logic [SeqIndexWidth-1:0] SetStartCycles    = 5'd0;
  localparam logic [SeqIndexWidth-1:0] SetRestartCycles  = 5'd1;
  localparam logic [SeqIndexWidth-1:0] SetBandWindow     = 5'd2;
  localparam logic [SeqIndexWidth-1:0] SetAcqSettle      = 5'd3;
  localparam logic [SeqIndexWidth-1:0] SetAcqAverageLog2 = 5'd4;
  localparam logic [SeqIndexWidth-1:0] SetAcqRailCycles  = 5'd5;
  localparam logic [SeqIndexWidth-1:0] SetRampRate       = 5'd6;
  localparam logic [SeqIndexWidth-1:0] SetUnwindRate     = 5'd7;
  localparam logic [SeqIndexWidth-1:0] SetParkOffset     = 5'd8;
  localparam logic [SeqIndexWidth-1:0] SetParkCycles     = 5'd9;
  localparam logic [SeqIndexWidth-1:0] SetRampSettle     = 5'd10;
  localparam logic [SeqIndexWidth-1:0] SetAverageLog2    = 5'd11;
  localparam logic [SeqIndexWidth-1:0] SetRailMargin     = 5'd12;
  localparam logic [SeqIndexWidth-1:0] SetGainMin        = 5'd13;
  localparam logic [SeqIndexWidth-1:0] SetGainMax        = 5'd14;
  localparam logic [SeqIndexWidth-1:0] SetAcqUnits       = 5'd15;
  localparam logic [SeqIndexWidth-1:0] SetDriftUnits     = 5'd16;
  localparam logic [SeqIndexWidth-1:0] SetRelockWide     = 5'd17;
  localparam logic [SeqIndexWidth-1:0] SetRelockCapture  = 5'd18;
  localparam logic [SeqIndexWidth-1:0] SetRelockAcqLimit = 5'd19;
  localparam logic [SeqIndexWidth-1:0] SetLockTimeout    = 5'd20;
  localparam logic [SeqIndexWidth-1:0] SetStoredPvt      = 5'd21;
  localparam logic [SeqIndexWidth-1:0] SetStoredAcq      = 5'd22;
  localparam logic [SeqIndexWidth-1:0] SetAcqInteg       = 5'd23;
  localparam logic [SeqIndexWidth-1:0] SetNarrowDelay    = 5'd24;
  localparam logic [SeqIndexWidth-1:0] SetStartGain      = 5'd25;

  // RESET VALUES
  localparam logic [CoefWidth-1:0]      AlphaNarrowReset = 18'd9830;   // 0.075
  localparam logic [CoefWidth-1:0]      RhoNarrowReset   = 18'd131;    // 1.0e-3
  localparam logic [CoefWidth-1:0]      AlphaWideReset   = 18'd18350;  // 0.14, 1.87 alpha_narrow
  localparam logic [CoefWidth-1:0]      RhoWideReset     = 18'd524;    // 4 rho
  localparam logic [GainWidth-1:0]      GainReset        = 16'h0f5f;   // 15.3711
  localparam logic [BandWidth-1:0]      BandMid          = 5'd16;
  localparam logic [WideCountWidth-1:0] WideCyclesReset  = 12'd40;
  localparam logic [RateWidth-1:0]      RampRateReset    = 16'd9175;   // 0.14 step a cycle
  localparam logic [RateWidth-1:0]      UnwindRateReset  = 16'd9175;   // 0.14 step a cycle
  localparam logic [RateWidth-1:0]      RateMin          = 16'd1311;   // 0.02
  localparam logic [RateWidth-1:0]      RateMax          = 16'd11796;  // 0.18

  localparam settings_t SettingsReset = {
    8'd16,            // start_cycles
    8'd20,            // restart_cycles
    2'd2,             // band_window
    6'd8,             // acq_settle
    3'd4,             // acq_average_log2
    6'd8,             // acq_rail_cycles
    RampRateReset,    // ramp_rate
    UnwindRateReset,  // unwind_rate
    4'd12,            // park_offset
    8'd32,            // park_cycles
    8'd112,           // ramp_settle
    3'd5,             // average_log2
    4'd2,             // rail_margin
    16'd512,          // gain_min, 2.0
    16'd16384,        // gain_max, 64.0
    12'd1286,         // acq_units, 5.02344 units
    3'd6,             // drift_units
    8'd40,            // relock_wide
    5'd2,             // relock_capture
    8'd32,            // relock_acq_limit
    10'd512,          // lock_timeout
    BandMid,          // stored_pvt
    BandMid,          // stored_acq
    24'd85671,        // acq_integ, 5.02344 units at G = 15.3711
    8'd16,            // narrow_delay
    16'd4656          // start_gain, 18.1875
  };

  // A written setting is cut to its width, then clamped into these bounds.
  localparam settings_t SettingsLow = {
    8'd1,             // start_cycles
    8'd1,             // restart_cycles
    2'd1,             // band_window
    6'd1,             // acq_settle
    3'd0,             // acq_average_log2
    6'd2,             // acq_rail_cycles
    RateMin,          // ramp_rate
    RateMin,          // unwind_rate
    4'd1,             // park_offset
    8'd1,             // park_cycles
    8'd1,             // ramp_settle
    3'd0,             // average_log2
    4'd0,             // rail_margin
    16'd1,            // gain_min
    16'd1,            // gain_max
    12'd1,            // acq_units
    3'd1,             // drift_units
    8'd1,             // relock_wide
    5'd1,             // relock_capture
    8'd1,             // relock_acq_limit
    10'd64,           // lock_timeout
    5'd0,             // stored_pvt
    5'd0,             // stored_acq
    24'd0,            // acq_integ
    8'd0,             // narrow_delay
    16'd1             // start_gain
  };

  localparam settings_t SettingsHigh = {
    8'd255,           // start_cycles
    8'd255,           // restart_cycles
    2'd3,             // band_window
    6'd63,            // acq_settle
    3'd6,             // acq_average_log2
    6'd63,            // acq_rail_cycles
    RateMax,          // ramp_rate
    RateMax,          // unwind_rate
    4'd14,            // park_offset
    8'd255,           // park_cycles
    8'd255,           // ramp_settle
    3'd6,             // average_log2
    4'd7,             // rail_margin
    16'hffff,         // gain_min
    16'hffff,         // gain_max
    12'hfff,          // acq_units
    3'd7,             // drift_units
    8'd255,           // relock_wide
    5'd16,            // relock_capture
    8'd255,           // relock_acq_limit
    10'd1023,         // lock_timeout
    5'd31,            // stored_pvt
    5'd31,            // stored_acq
    24'h7fffff,       // acq_integ
    8'd255,           // narrow_delay
    16'hffff          // start_gain
  };

endpackage
