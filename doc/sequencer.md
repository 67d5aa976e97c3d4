# Loop sequencer

The sequencer sits on top of the loop filter in the logic and runs the cold start and the relock of the architecture's Modes and sequences section. It drives PVT, ACQ, arm and the gear, adds a phase offset to the filter's error, and loads I and G. omelock.sequencer.Sequencer is its bit-true copy, and the RTL is written from this note and compared with that copy every cycle. Register addresses and the fixed-point rules of the filter are in Logic registers.

After reset the sequencer is idle, and the logic behaves exactly as the filter alone did: a bench presets G, I, PVT, ACQ and the mode by register writes. Writing CTRL with bit 6 (start) set begins a cold start, and bit 7 (relock) a relock from the stored codes.

## Timing

Every rising edge of FREF is one update. Update k uses the TDC word of FREF edge k (sampled on the falling edge after it) and sets the registers at edge k + 1, so its codes reach the DCO for the period from edge k + 1 and show in the word of edge k + 2.

arm is raised by an update a for two cycles (arm_count = 2, as for CTRL.arm_pulse). FREF_R from edge a + 2 presets div30, and the realigned FDIV edge is compared at FREF edge a + 3, so update a + 3 is the first to see the realigned word. Each step that realigns sets its counter to wait exactly that long (REALIGN_WAIT = 2 updates after the one that raises arm).

omelock.sequence steps the plant in the same way: the codes of update k are applied for the period that ends on edge k + 2, and the plant's realignment is applied to the edge a + 3.

## Phase offset

The filter's error is the measured error plus a phase offset O, signed Q6.16 in TDC steps (22 bits). The sequencer moves O during gain normalisation and the unwind, and it is 0 at every other time.

- e_q = e2 * 2^15 + O, in Q.16 TDC steps (e2 in half steps, as before).
- Every coefficient product is c * e_q shifted right by 15 with an arithmetic shift (floor), which lands in the Q6.18 format of I. With O = 0 this equals c * e2 exactly, so the filter is unchanged.
- y = (alpha * e_q >> 15) + I, and TRK follows from y with the carried residue as in Logic registers.
- I grows by rho * e_q >> 15. At the automatic shift to track_narrow of an idle sequencer it also grows by (ALPHA_WIDE - ALPHA_NARROW) * e_q >> 15. The sequencer's own shifts add nothing (see Tracking).
- The rail test of the integrator uses the sign of e_q (TRK = 16 with e_q > 0, or TRK = 0 with e_q < 0). The saturation test and the lock detector use the measured word alone.

## Cold start

| State | Code | Length (reset values) | Codes and gear |
|---|---|---|---|
| start | 1 | START_CYCLES = 16 | PVT 16, ACQ 16, TRK 8, hold |
| band | 2 | 5 bits x (3 + BAND_WINDOW) = 25 | PVT trial codes, hold |
| acquire | 3 | about 30, plus about 15 a PVT step | ACQ type-I, hold |
| park | 4 | PARK_CYCLES + 2^AVERAGE_LOG2 = 64, twice with a trial of other codes | wide, O stepped to the park |
| ramp_out | 5 | RAMP_SETTLE + 2^AVERAGE_LOG2 = 144 | wide, O ramped |
| ramp_back | 6 | 144 | wide, O ramped back |
| unwind | 7 | at least 2 x 24 divider cycles + NARROW_DELAY | wide, O to 0, G loaded |
| track | 8 | until loss of lock | narrow |

### Start

The start write loads PVT = 16, ACQ = 16, TRK = 8, I = 0, r = 0, O = 0, G = START_GAIN and mode hold, and sets the count to START_CYCLES - 1. The count falls by one each update, and the update that finds it at 0 enters the band search.

### Band search

The PVT bits are decided from bit 4 down. Entering bit b, PVT becomes the decided bits with bit b set, arm is raised, and the count is set to 2 + BAND_WINDOW. The update that finds the count equal to BAND_WINDOW holds the realigned word and stores its e2 as the reference e2_ref. The update that finds the count at 0 decides: the DCO is slow, and bit b stays set, when e2 > e2_ref, or when e2 = e2_ref and e2 > 0. Otherwise bit b is cleared. The same update enters the next bit, or the acquisition after bit 0.

We decide on the change of the error over the window rather than its sign, so the realignment residual cancels. A window of 2 cycles moves the edge by about 45 ps at half a PVT step (21 MHz), several TDC steps. Where both words are saturated on the same side, the decision can only be wrong when the DCO is within about (residual - TDC range) / (window x 8 ns) of the trial code, less than half a PVT step at the realignment residuals we expect. BAND_WINDOW is clamped to 3, so the largest trial error (about 800 MHz at bit 4) moves the edge by at most about 2.6 ns, inside the 3 ns over which the TDC's far sign holds.

### Acquisition

Entering the acquisition, PVT takes its code, ACQ = 16, arm is raised, and the count is set to 2. Updates that find the count above 0 only count down. From the realigned word on, every update runs:

1. Rail evidence. top = (ACQ = 31 and e2 > 0 and e2 >= e2_last), bottom = (ACQ = 0 and e2 < 0 and e2 <= e2_last), where ACQ is the code now applied and e2_last the e2 of the previous update (a register loaded in every update). The rail count grows by one when top or bottom holds and clears otherwise. When it reaches ACQ_RAIL_CYCLES (8), PVT steps by +1 (top) or -1 (bottom) and the acquisition is entered again with ACQ = 16 and a new realignment. A step beyond 0 or 31 ends in cal_fail with cause 1.
2. Type-I step. ACQ_next = clamp(16 + ((e2 + 1) >> 1), 0, 31), one ACQ step per TDC step.
3. Settling. steady grows by one when |ACQ_next - ACQ| <= 1 and clears otherwise. When it reaches ACQ_SETTLE (8), the average begins with the next update.
4. Average. The next 2^ACQ_AVERAGE_LOG2 (16) values of ACQ_next are summed into S. The update that adds the last one sets ACQ = (S + (2^L >> 1)) >> L with L = ACQ_AVERAGE_LOG2, the rounded mean, and enters the park.

The direction of the first ramp comes from the rounding: when S > ACQ * 2^L the DCO needs more than the rounded code, TRK will settle above mid-code, and the first ramp goes down (direction d = -1). Otherwise d = +1.

### Gain normalisation

Entering the park from the acquisition loads I = 0 and r = 0 and keeps TRK. The mode becomes track_wide and O = -d * PARK_OFFSET (12 steps), so the loop pulls the edge to d * 12 steps from the TDC's zero. The park, ramp_out and ramp_back states share one window: the count is set to the settle length, updates with a count above 0 count down, and each of the following 2^AVERAGE_LOG2 updates adds the present I to a sum and records whether the present TRK is 0 or 16. The update that adds the last value closes the window with the mean m = (sum + (2^A >> 1)) >> A, A = AVERAGE_LOG2.

- park: settle PARK_CYCLES (32). The mean is I_0, and ramp_out is entered with rate R_out, unless the park starts a trial of other codes (see Centring).
- ramp_out: every update sets O_next = O + d * R_out. Settle RAMP_SETTLE (112). If TRK touched a rail in the average, R_out is halved and the park is entered again (I kept), up to two times, after which cal_fail follows with cause 3. Otherwise the mean is I_1.
- Rate back. With u = d * G * (I_1 - I_0) and room = ((8 - RAIL_MARGIN) << 26) + d * G * I_0 (both in units with 26 fractional bits), s is the smallest of 1, 2, 3 with (u >> s) <= room, or 3. R_back = R_out >> s, and ramp_back is entered.
- ramp_back: every update sets O_next = O - d * R_back. Settle RAMP_SETTLE. If TRK touched a rail, R_back is halved and the window restarts where O is, up to two times, then cal_fail with cause 3. Otherwise the mean is I_2.

### Centring

The park window also sums the TRK code over its 2^A updates, which gives the offset of TRK from mid-code, T = sum - (8 << A), measured rather than inferred from a design value. On the extracted DCO at ss one ACQ step can be 13 tracking units or more, so the rounded ACQ code can leave TRK 5 units from mid-code, and the wide gear's dither of about 3 units then puts it on a rail in every ramp. When the first park of a cold start finds |T| > 3 << A (CENTRE_UNITS = 3), it stores PVT, ACQ, T and I_0, moves to the codes just beyond in frequency and parks again:

| TRK | Move |
|---|---|
| below mid-code (T < 0), ACQ >= 16, PVT < 31 | PVT + 1, ACQ - 16 |
| below mid-code, otherwise, ACQ > 0 | ACQ - 1 |
| above mid-code, ACQ < 16, PVT > 0 | PVT - 1, ACQ + 16 |
| above mid-code, otherwise, ACQ < 31 | ACQ + 1 |

PVT + 1 with ACQ - 16 lies 2 to 4.5 tracking units below the present codes on the extracted DCO at tt, ss and ff, against 3.5 to 19 units for one ACQ step. The trial park keeps d and the park offset. At its close the trial codes are kept when their own T is smaller in magnitude than the first, and either within 3 << A or on the side from which ramp_out moves TRK toward mid-code (T > 0 with d = -1, or T < 0 with d = +1). Otherwise the stored PVT, ACQ and I_0 come back, and ramp_out starts on them, its settle covering the change. There is one trial a cold start, and the parks that follow a ramp on a rail do not try again.

Rates are unsigned Q0.16 TDC steps a cycle. RAMP_RATE, the first R_out, resets to 0.14 (9175) and is clamped to at most 0.18 (11796). With the park at 12 steps, ramp_out carries the edge about 20 steps across the range and ramp_back about 10 steps back, so it ends within a few steps of zero.

### Gain and unwind

Let D = d * (I_1 - I_2). When D <= 0 the sequencer fails with cause 2. Otherwise it enters the unwind and starts the divider:

1. G_new = floor(G * D / (4 * (R_out + R_back))). This is G D / (R_out + R_back) with G in Q8.8, I in Q6.18 and the rates in Q0.16. A G_new outside GAIN_MIN to GAIN_MAX (2.0 to 64.0) ends in cal_fail with cause 2 and codes held.
2. q = min(floor(G * 2^14 / G_new), 2^20 - 1), the ratio G_old / G_new in Q6.14. The update that completes q loads G = G_new and I = clamp(floor(I_next * q / 2^14)), where I_next is the filter's own result of that update, and keeps r.
3. ACQ_INTEG = min(floor(ACQ_UNITS * 2^18 / G_new), 2^23 - 1), the I of one ACQ step, with ACQ_UNITS in Q4.8 (5.02344 units at reset, the middle of the model's mean ACQ steps at the lock codes of the extracted DCO over tt, ss and ff, 4.69 to 5.36 units).

All three are floor quotients of non-negative operands. A divider of 24 quotient bits serves, provided it reports a quotient of 2^24 or more, which fails the range test in stage 1 and saturates in stages 2 and 3.

The divider takes DIVIDE_CYCLES = 24 updates a quotient. The update that closes ramp_back latches the first operands with the divider count at 24, every unwind or tracking update lowers the count, and the update that brings it from 1 to 0 takes the quotient and latches the next operands. In every unwind update O moves toward 0 by UNWIND_RATE (0.14 step a cycle at reset, 0.18 at most), stopping at 0, and the divider steps. The closing of ramp_back sets the count to NARROW_DELAY (16). An unwind update whose new O is 0 and whose divider has passed stage 2 (G loaded, in this update or before) lowers the count, or, finding it at 0, shifts to track_narrow and enters tracking, storing PVT and ACQ as STORED_PVT and STORED_ACQ. Stage 3 may still be running then.

### Tracking

The sequencer shifts to track_narrow without adding (ALPHA_WIDE - ALPHA_NARROW) e to I. It shifts only once the edge is within the bang-bang dither of the TDC's threshold, where e is a single sample of plus or minus half a step rather than a transient. Moved into I, that sample would hold a frequency error of about G (ALPHA_WIDE - ALPHA_NARROW) / 2, a quarter of a tracking unit, until the narrow integrator removed it over about a hundred cycles. Without the bump, TRK moves by that amount for one cycle only.

In tracking the lock detector runs as in the filter note. Each update, once the divider is idle, the sequencer asks for a step up when L >= DRIFT_UNITS << 26 or TRK has been held on its top rail, and for a step down when L <= -(DRIFT_UNITS << 26) or TRK has been held on its bottom rail:

- L = G * I has 26 fractional bits, and DRIFT_UNITS resets to 6.
- A step up with ACQ < 31 raises ACQ by one and takes ACQ_INTEG out of I. A step down with ACQ > 0 lowers ACQ by one and adds ACQ_INTEG to I.
- A step up with ACQ at 31 raises PVT by one, sets ACQ to 16 and takes ACQ_INTEG out of I. A step down with ACQ at 0 lowers PVT by one, sets ACQ to 15 and adds ACQ_INTEG to I. Without this step, drift in lock ran ACQ onto a rail from codes near 24 (see the note on drift in lock). On the extracted DCO the step from (PVT, 31) to (PVT + 1, 16) is 5 to 14.5 tracking units, one ACQ step or a little more. It is taken only at the rail, since on the hand-written nominal parameters PVT + 1 with ACQ - 16 lies 12 units away. A step past PVT 0 or 31 is not taken.
- TRK is held on a rail when it is 16 with e2 > 0, or 0 with e2 < 0, in TRACK_RAIL_CYCLES (4) updates running. This is the filter's own rail test, under which the integrator is frozen. The count runs whether or not the divider is idle, and clears when a step is taken, when the test fails, and on entering tracking.
- The changed I is used in the same update for both y and the integrator, so the ACQ step and the matching TRK step happen at the same edge.
- Every step loads a hold count of STORE_HOLD_CYCLES (64). Each later update with lock high lowers it, and the update that takes it from 1 to 0 writes the codes then applied to STORED_PVT and STORED_ACQ. Updates with lock low leave the count as it is, and lol leaves tracking with the codes stored before the step.

The rail request covers a step that moves the DCO much further than the ACQ_UNITS that I is credited with. The step from ACQ 31 to PVT + 1 with ACQ 16 is 8.3 to 16.8 tracking units at ss and -1.7 to 4.1 at ff (model, figures of the design review). After such a step TRK runs onto a rail, where the integrator is frozen, so L stays near its new value and never reaches the drift limit. Four updates on the rail with the error of one sign cannot come from the bang-bang dither in lock. In the case below lol came 32 updates after TRK reached its rail, so the step still has most of that time to act.

The hold keeps a step that is about to lose lock out of the stored codes, so the relock that follows starts from the codes that last held. In the case below lol came 44 updates after the step, and 64 updates is two lol windows. We apply the same rule to ACQ steps, because one ACQ step at an MSB transition can also be 13 tracking units at ss. A power-down within the hold relocks on the codes before the step, and the recapture then finds the ACQ code from there.

lol (the registered output) in tracking starts a relock, or a cold start when a relock is pending (see below).

## Relock

A relock starts on a CTRL write with bit 7, on lol in tracking, or when pd falls after the sequencer had reached tracking. It loads PVT = STORED_PVT, ACQ = STORED_ACQ, O = 0, mode hold, r = 0 and TRK = clamp(floor(G I + 1/2) + 8, 0, 16), the code that the stored I asks for, keeps I and G, and sets a pending flag and the count to RESTART_CYCLES - 1. TRK is reloaded because loss of lock usually finds it on a rail.

| State | Code | Length (reset values) | Action |
|---|---|---|---|
| restart | 9 | RESTART_CYCLES = 20 | bias and DCO restart wait, then arm and count 2 |
| recapture | 10 | 3 plus a few updates | ACQ type-I around STORED_ACQ until the word is near zero |
| relock_wide | 11 | RELOCK_WIDE = 40 | wide gear, lock detector running |

pd turns the bias block off as well as the DCO, and the DCO has no tail current until the bias has started, 35 to 50 ns on the bias bench at tt, ss and ff and 87 to 118 ns with the larger compensation MIM under review. RESTART_CYCLES is therefore 20 (160 ns). An arm raised before the DCO runs presets a divider that has no clock, and the relock then waits out RELOCK_ACQ_LIMIT and falls back to a cold start.

In recapture, the first update after the wait and every later one looks at the word. When it is not saturated, |e2| <= 2 * RELOCK_CAPTURE (2 steps) and the ACQ code now applied is within one code of STORED_ACQ, ACQ = STORED_ACQ exactly, the mode becomes track_wide, the count is set to RELOCK_WIDE - 1, and relock_wide follows. Otherwise ACQ_next = clamp(STORED_ACQ + ((e2 + 1) >> 1), 0, 31). Once RELOCK_ACQ_LIMIT (32) such updates have passed, the next update that does not restore ACQ starts a cold start instead, since the relock has failed. In relock_wide, lol starts a cold start, and the update that finds the count at 0 shifts to track_narrow and enters tracking.

The pending flag clears when lock is high in tracking. While it is set, lol or LOCK_TIMEOUT (512) updates in tracking without lock start a cold start.

We capture with the acquisition bank below the TDC's range too. The bank moves the edge by about 3 ps a cycle an ACQ step, so a residual of up to 133 ps is brought within two steps in a handful of cycles, after which the stored ACQ code is restored exactly. The tracking bank alone slews at most 8 units a cycle, about 7 ps at tt, and then leaves the edge up to a TDC step from the threshold, where only the integrator moves it. The restore waits for the applied code to come within one code of the stored one, because the code applied at the restoring update still acts for one more cycle. Restored while the edge was still moving fast, the edge overshot and the wide integrator took up the excess, which left the loop a TDC step off for about 80 cycles at the fast parameters.

## Power-down

While pd is high the filter and the lock detector are frozen as before. A sequencer in tracking or in a relock state is held at the entry of restart, and one in a cold-start state at the entry of start, with its count reloaded each update, so the sequence resumes when pd falls. Idle and fail are not changed by pd.

## Calibration failure

cal_fail is high while the state is fail (12). The mode is hold and every code is held. SEQ_STATE bits 7:5 give the cause: 1 PVT past a rail on frequency evidence, 2 G out of range or no gain measured, 3 TRK on a rail in three ramps. A CTRL write leaves fail: with bit 6 or 7 it starts a sequence, otherwise it returns to idle.

## Register access

A CTRL write while the sequencer runs stops it (idle), unless bit 6 or 7 starts a sequence again. Writes to GAIN, INTEG, PVT and ACQ are refused in every state but idle and fail. The sequencer's settings are reached through SEQ_INDEX and SEQ_DATA (Logic registers). In every other respect the register port is as before.

## Results (model)

`python3 -m omelock.sequence --phases 16` steps the controller around the plant with tests/cases/plant_nominal.json (hand-written design values, not a corner of the model), with the realignment phase swept over one grid in 16 steps. The phase error is FDIV - FREF at the TDC pins less the TDC offset, and a run counts as settled at the first edge after which it stays under 5 ps for 64 edges. The cold start is timed from the edge that takes the start write and the relock from the edge where pd falls after 16 cycles of power-down.

| Run | Settled, worst of 16 | Best |
|---|---|---|
| cold start | 3.520 us | 3.456 us |
| relock | 0.280 us | 0.176 us |

In those cold starts the sequencer spends 16 cycles in start, 25 in the band search, 27 to 34 in the acquisition (no PVT step was needed), 64 in the park (no trial of other codes) and 144 in each ramp, and the error stays under 5 ps from 11 to 15 cycles into the unwind. The relocks spend 20 cycles in restart and 2 to 11 in recapture.

In lock, a DCO drift of 2 kHz a cycle (250 MHz/s, far faster than temperature or supply moves it) stepped ACQ once or twice in 4000 cycles without losing lock (omelock.sequence.drift, model, nominal parameters with ACQ_UNITS written to their ACQ step). At the model's corners the error through a step reaches far more than 5 ps, because one ACQ_UNITS cannot match every transition of the ACQ bank (see the note on the ACQ step in lock). At 5 kHz a cycle the type-II loop lags a frequency ramp by about 6 ps, with or without the steps.

The PVT step in lock was run on tests/cases/model_ss.json (model, omelock.sequence around the plant, seed 1, the case of tests/test_model_drift.py run for 800 updates). After a cold start and 200 updates of lock the codes were moved to PVT 15 and ACQ 31 with L at 5.8 units and the plant's offset set to keep the frequency, and the DCO then drifted by -2 kHz a cycle. The step to 16/16 moves the DCO by 16.6 tracking units. The table counts updates from the move.

| Sequencer | PVT step to 16/16 | TRK at 0 | Next | Largest error |
|---|---|---|---|---|
| before the rail request | 289 | 301 | lol at 333, relock on 16/16, cold start at 419 | 92.8 ps at lol |
| with the rail request | 289 | 301 | ACQ 15 at 305, lock held for 800 updates, 16/15 stored at 369 | 56.6 ps |

The same start from every PVT code from 4 to 27, toward both neighbours, at tt, ss and ff (144 runs of 600 updates, model, a scratch script around the same case, not kept) held lock in every run with the rail request. The largest errors were 15.7, 56.6 and 41.2 ps. With the rail count set out of reach, lock was lost at two boundaries at ss (15 up, 16 down) and seven at ff (4, 8, 12, 20 and 24 down, 7 and 23 up).

tests/test_model_drift.py runs the ss case and the ff case from 24/0 down both ways, once with the rail count set out of reach in the test.

tests/test_sequencer.py also runs cold start and relock on the nominal parameters scaled by hand toward the slow and fast corners (TDC step 9.85 and 5.33 ps, tracking unit 0.8 and 1.15 times, tank 1.04 and 0.96 times), one of them with the realignment residual moved to -73 to +193 ps. These are stand-ins for tests, not corners of the model.

The same command on the parameter files of `make model` (merged extracted DCO, run of commit 9c04697, tests/cases/model_CORNER.json) gave these figures over 16 phases (model):

| Corner | Cold start | Relock | G after normalisation | G against the mean TDC step | G against the middle 16 steps |
|---|---|---|---|---|---|
| tt | 3.488 to 3.536 us | 0.176 to 0.296 us | 14.33 to 14.83 | -3.2 to +0.2 % | -0.4 to +3.1 % |
| ss | 3.536 to 4.192 us | 0.200 to 0.256 us | 19.39 to 20.06 | -6.6 to -3.4 % | -6.0 to -2.8 % |
| ff | 3.480 to 3.528 us | 0.176 to 0.272 us | 11.21 to 11.56 | -1.0 to +2.1 % | -0.2 to +2.9 % |

The reference G is the file's TDC step, over the whole line or over the 16 stages around the zero, divided by the phase drift of one tracking unit at the lock codes. The model's TDC steps are far from uniform at ss and ff (the end stages are the widest), and the ramps count steps in the middle of the line, so G follows the middle stages (see the note Gain normalisation read short of the true gain). The model bench judges the cold_start, relock, bandwidth and peaking rows from these runs.
