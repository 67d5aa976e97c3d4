// Lock and loss-of-lock detector on the TDC error.
module omelock_lock_detect
  import omelock_pkg::*;
(
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         enable,
  input  logic signed [ErrorWidth-1:0] error2,
  input  logic                         saturated,
  output logic                         lock,
  output logic                         lol
);

  localparam int unsigned GoodWidth   = $clog2(LockCycles + 1);
  localparam int unsigned FarWidth    = $clog2(LolWindow + 1);
  localparam int unsigned SatRunWidth = $clog2(LolSaturatedRun + 1);

  logic [ErrorWidth-1:0]  magnitude2;
  logic                   good, far;

  logic [GoodWidth-1:0]   good_count_q, good_count_d;
  logic [LolWindow-1:0]   window_q, window_d;
  logic [FarWidth-1:0]    far_count_q, far_count_d;
  logic [SatRunWidth-1:0] sat_run_q, sat_run_d;
  logic                   lock_q, lock_d, lol_q, lol_d;

  assign magnitude2 = error2[ErrorWidth-1] ? ErrorWidth'(-error2) : ErrorWidth'(error2);
  assign good = (magnitude2 <= ErrorWidth'(LockErrorMax2));
  assign far  = (magnitude2 >  ErrorWidth'(LolErrorMax2));

  // LOSS OF LOCK
  always_comb begin
    window_d    = {window_q[LolWindow-2:0], far};
    far_count_d = far_count_q + FarWidth'(far) - FarWidth'(window_q[LolWindow-1]);
    sat_run_d   = '0;
    if (saturated) begin
      sat_run_d = (sat_run_q == SatRunWidth'(LolSaturatedRun)) ? sat_run_q : sat_run_q + 1'b1;
    end
    lol_d = (far_count_d >= FarWidth'(LolWindowHits)) ||
            (sat_run_d == SatRunWidth'(LolSaturatedRun));
    if (!enable) begin
      window_d    = '0;
      far_count_d = '0;
      sat_run_d   = '0;
      lol_d       = 1'b0;
    end
  end

  // LOCK
  // Lock stays set through bad cycles and drops only on loss of lock.
  always_comb begin
    good_count_d = '0;
    if (good) begin
      good_count_d = (good_count_q == GoodWidth'(LockCycles)) ? good_count_q : good_count_q + 1'b1;
    end
    lock_d = lock_q || (good_count_d == GoodWidth'(LockCycles));
    if (!enable || lol_d) begin
      good_count_d = '0;
      lock_d       = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_q    <= '0;
      far_count_q <= '0;
      sat_run_q   <= '0;
      lol_q       <= 1'b0;
    end else begin
      window_q    <= window_d;
      far_count_q <= far_count_d;
      sat_run_q   <= sat_run_d;
      lol_q       <= lol_d;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good_count_q <= '0;
      lock_q       <= 1'b0;
    end else begin
      good_count_q <= good_count_d;
      lock_q       <= lock_d;
    end
  end

  assign lock = lock_q;
  assign lol  = lol_q;

endmodule
