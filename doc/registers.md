# Logic registers

The loop logic has sixteen 24-bit register addresses on a simple write port (addr[3:0], wdata[23:0], we) clocked by FREF. A write is taken at the rising edge where we is high. A read needs no strobe: rdata is registered and shows, one rising edge after addr is presented, the value the register held before that edge. Unused bits read as 0, and writes to read-only or unused addresses are ignored.

## Map

| Address | Name | Bits | Access | Reset | Format |
|---|---|---|---|---|---|
| 0x0 | CTRL | 5:0 | RW | 0x04 | fields below |
| 0x1 | STATUS | 9:0 | RO | 0 | fields below |
| 0x2 | ALPHA_NARROW | 17:0 | RW | 9175 (0.07) | unsigned Q1.17 |
| 0x3 | RHO_NARROW | 17:0 | RW | 131 (1.0e-3) | unsigned Q1.17 |
| 0x4 | ALPHA_WIDE | 17:0 | RW | 18350 (0.14) | unsigned Q1.17 |
| 0x5 | RHO_WIDE | 17:0 | RW | 524 (4.0e-3) | unsigned Q1.17 |
| 0x6 | GAIN | 15:0 | RW | 0x0F5F (15.3711) | G, unsigned Q8.8, tracking units per TDC step |
| 0x7 | INTEG | 23:0 | RW | 0 | I, signed Q6.18, TDC steps |
| 0x8 | PVT | 4:0 | RW | 16 | binary code, higher is faster |
| 0x9 | ACQ | 4:0 | RW | 16 | binary code, higher is faster |
| 0xA | WIDE_CYCLES | 11:0 | RW | 40 | filter updates in the wide gear before the automatic shift |
| 0xB | TRK | 4:0 | RO | 8 | tracking code now applied, 0 to 16 |
| 0xC | SEQ_STATE | 7:0 | RO | 0 | sequencer state in 4:0, cal_fail cause in 7:5 (Loop sequencer) |
| 0xD | SEQ_INDEX | 4:0 | RW | 0 | index of the setting that SEQ_DATA reaches |
| 0xE | SEQ_DATA | 23:0 | RW | | the setting at SEQ_INDEX, table below |
| 0xF | OFFSET | 21:0 | RO | 0 | phase offset O, signed Q6.16 TDC steps |

A write to INTEG takes priority over the integrator update at the same edge, so a bench can preset I while the loop runs. Writing INTEG and GAIN does not move TRK until the next filter update.

While the sequencer runs (any state but idle and fail), writes to GAIN, INTEG, PVT and ACQ are refused, since the sequencer owns those codes, and a CTRL write stops it unless bit 6 or 7 is set. Reads are never refused.

## CTRL

| Bit | Name | Reset | Function |
|---|---|---|---|
| 1:0 | mode | 0 | 0 hold, 1 track_wide, 2 track_narrow (3 acts as hold) |
| 2 | auto_gear | 1 | shift from track_wide to track_narrow after WIDE_CYCLES updates |
| 3 | arm_hold | 0 | arm is high while this bit is set |
| 4 | arm_pulse | write only | writing 1 raises arm for two reference cycles |
| 5 | ones_early | 0 | 1 when more ones in the TDC word means FDIV earlier than FREF |
| 6 | start | write only | writing 1 begins a cold start |
| 7 | relock | write only | writing 1 begins a relock from STORED_PVT and STORED_ACQ (bit 6 wins when both are set) |

The automatic shift rewrites the mode field, so CTRL reads back track_narrow after it. Writing CTRL restarts the wide-cycle count.

## STATUS

| Bits | Name | Function |
|---|---|---|
| 0 | lock | same as the lock output |
| 1 | lol | same as the lol output |
| 2 | cal_fail | same as the cal_fail output |
| 3 | saturated | the last TDC word had 0 or 32 ones |
| 9:4 | ones | ones in the last TDC word after bubble correction |

## Fixed-point rules

These rules define the arithmetic that the RTL and its bit-true copy (omelock.loopfilter) share.

- The error is kept in half steps, e2 = 2 ones - 33 with ones_early clear and 33 - 2 ones with it set, so it is odd and never zero. Positive e2 means FDIV is late.
- y = alpha e2 / 2 + I. With alpha in Q1.17 and I in Q6.18, alpha times e2 lands exactly in the format of I.
- The rounding residue r of the last update is carried into the next one. With v = G y + r, the code is c = floor(v + 1/2) (half up), TRK for the next cycle is c + 8 clamped to 0 and 16, and r becomes v - c, which lies in [-1/2, 1/2) whether or not TRK was clamped. G y, v and r carry ProductFrac = 26 fractional bits, and r is a 26-bit signed register.
- r resets to 0, is frozen with I in hold and while pd is high, and is cleared by a write of INTEG or GAIN.
- I grows by rho e2 / 2 each update, except while the TDC word is saturated, or while TRK sits at 16 with e2 > 0 or at 0 with e2 < 0. I saturates at the ends of its 24-bit range.
- At the update where the mode goes from track_wide to track_narrow, (ALPHA_WIDE - ALPHA_NARROW) e2 / 2 is added to I as well.
- In hold, and while pd is high, TRK and I are frozen and the lock detector is cleared.
- The sequencer's phase offset O enters the filter as e_q = e2 * 2^15 + O in Q.16 TDC steps, and every coefficient product is c * e_q >> 15 (arithmetic shift). With O = 0 this is c * e2 exactly. The integrator's rail test uses the sign of e_q.

## Sequencer settings

Each setting is reached by writing its index to SEQ_INDEX and then reading or writing SEQ_DATA. A written value is first cut to the setting's width and then clamped into its range, so it is never refused. An index beyond the table reads 0 and ignores writes. Lengths are in reference cycles, rates in Q0.16 TDC steps a cycle, and gains in Q8.8 tracking units a TDC step.

| Index | Name | Bits | Reset | Range | Meaning |
|---|---|---|---|---|---|
| 0 | START_CYCLES | 8 | 16 | 1 to 255 | start-up wait of the cold start |
| 1 | RESTART_CYCLES | 8 | 20 | 1 to 255 | bias and DCO restart wait of the relock |
| 2 | BAND_WINDOW | 2 | 2 | 1 to 3 | drift window of each PVT decision |
| 3 | ACQ_SETTLE | 6 | 8 | 1 to 63 | steady ACQ updates before the average |
| 4 | ACQ_AVERAGE_LOG2 | 3 | 4 | 0 to 6 | ACQ average of 2^n codes |
| 5 | ACQ_RAIL_CYCLES | 6 | 8 | 2 to 63 | updates of rail evidence before a PVT step |
| 6 | RAMP_RATE | 16 | 9175 (0.14) | 1311 to 11796 (0.02 to 0.18) | rate of the first ramp |
| 7 | UNWIND_RATE | 16 | 9175 (0.14) | 1311 to 11796 | rate of the unwind |
| 8 | PARK_OFFSET | 4 | 12 | 1 to 14 | park distance from the TDC zero, whole steps |
| 9 | PARK_CYCLES | 8 | 32 | 1 to 255 | settle of the park |
| 10 | RAMP_SETTLE | 8 | 112 | 1 to 255 | settle of each ramp |
| 11 | AVERAGE_LOG2 | 3 | 5 | 0 to 6 | I average of 2^n updates in park and ramps |
| 12 | RAIL_MARGIN | 4 | 2 | 0 to 7 | tracking units kept clear of the rail by the second ramp |
| 13 | GAIN_MIN | 16 | 512 (2.0) | 1 to 65535 | smallest G that normalisation accepts |
| 14 | GAIN_MAX | 16 | 16384 (64.0) | 1 to 65535 | largest G that normalisation accepts |
| 15 | ACQ_UNITS | 12 | 1286 (5.02344) | 1 to 4095 | tracking units of one ACQ step, Q4.8 |
| 16 | DRIFT_UNITS | 3 | 6 | 1 to 7 | G I, in units, at which ACQ steps in tracking |
| 17 | RELOCK_WIDE | 8 | 40 | 1 to 255 | wide-gear cycles of the relock |
| 18 | RELOCK_CAPTURE | 5 | 2 | 1 to 16 | whole steps within which the relock restores ACQ |
| 19 | RELOCK_ACQ_LIMIT | 8 | 32 | 1 to 255 | recapture updates before a failed relock |
| 20 | LOCK_TIMEOUT | 10 | 512 | 64 to 1023 | tracking updates without lock before a failed relock |
| 21 | STORED_PVT | 5 | 16 | 0 to 31 | PVT code of the relock |
| 22 | STORED_ACQ | 5 | 16 | 0 to 31 | ACQ code of the relock |
| 23 | ACQ_INTEG | 24 | 85671 | 0 to 8388607 | I of one ACQ step, Q6.18 (5.02344 units at G = 15.3711) |
| 24 | NARROW_DELAY | 8 | 16 | 0 to 255 | wide-gear cycles after the unwind |
| 25 | START_GAIN | 16 | 4656 (18.1875) | 1 to 65535 | G loaded by the cold start |

The sequencer writes STORED_PVT, STORED_ACQ and ACQ_INTEG itself as it runs, and a bench may preset them for a relock from idle. GAIN resets to 15.3711, the middle on a log scale of the G of the extracted DCO (11.33 at ff to 20.84 at ss, model bench fits), so that a bench that tracks by hand begins near the loop gain. The cold start loads START_GAIN, 18.1875, which sits in the middle of the start gains from which normalisation lands (0.5 to 2.8 times the true G). DRIFT_UNITS stays at 6, one above the model's rule, because ACQ toggles in lock unless its widest transition is at most 2 DRIFT_UNITS - 2 units, and the DCO bench on the extracted core measured 8.31 units at ss. Benches that know their plant write GAIN (the loop bench writes 1/s from its own DCO and TDC runs). The reset values of GAIN, START_GAIN, GAIN_MIN, GAIN_MAX, ACQ_UNITS, DRIFT_UNITS, RAIL_MARGIN and the ramp rates are held to the measured figures by omelock.model.margin, whose windows are given in the model note.
