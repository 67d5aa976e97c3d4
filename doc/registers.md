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
| 0x6 | GAIN | 15:0 | RW | 0x1000 (16.0) | G, unsigned Q8.8, tracking units per TDC step |
| 0x7 | INTEG | 23:0 | RW | 0 | I, signed Q6.18, TDC steps |
| 0x8 | PVT | 4:0 | RW | 16 | binary code, higher is faster |
| 0x9 | ACQ | 4:0 | RW | 16 | binary code, higher is faster |
| 0xA | WIDE_CYCLES | 11:0 | RW | 40 | filter updates in the wide gear before the automatic shift |
| 0xB | TRK | 4:0 | RO | 8 | tracking code now applied, 0 to 16 |

A write to INTEG takes priority over the integrator update at the same edge, so a bench can preset I while the loop runs. Writing INTEG and GAIN does not move TRK until the next filter update.

## CTRL

| Bit | Name | Reset | Function |
|---|---|---|---|
| 1:0 | mode | 0 | 0 hold, 1 track_wide, 2 track_narrow (3 acts as hold) |
| 2 | auto_gear | 1 | shift from track_wide to track_narrow after WIDE_CYCLES updates |
| 3 | arm_hold | 0 | arm is high while this bit is set |
| 4 | arm_pulse | write only | writing 1 raises arm for two reference cycles |
| 5 | ones_early | 0 | 1 when more ones in the TDC word means FDIV earlier than FREF |

The automatic shift rewrites the mode field, so CTRL reads back track_narrow after it. Writing CTRL restarts the wide-cycle count.

## STATUS

| Bits | Name | Function |
|---|---|---|
| 0 | lock | same as the lock output |
| 1 | lol | same as the lol output |
| 2 | cal_fail | same as the cal_fail output, 0 in this release |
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
