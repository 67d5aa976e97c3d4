# div30: a release edge lost to the clock mux at ss

## Cause

In the clean-clone CI run of 423de41 (CI8, div30 attempt 16) the loop bench locked at ss, but its transistor run printed realigned_error_ps = 578.9: the first realigned FDIV edge came at 20.789 ns against the FREF edge at about 20.21 ns. The div30 bench at ss gave 78.9 to 259.2 ps over a continuous FREF phase, so this edge was a whole half-rate period (533 ps) later than the bench allowed. The loop bench's reference source times its tracked edges from that edge, so the loop rows did not see it.

A copy of the ss transistor deck stopped at 23 ns, with div30's and the retime block's nodes written (scratch run, extracted DCO and schematic blocks), showed the sequence around the realigning FREF edge at 12.21 ns:

| Time (ns) | Event |
|---|---|
| 12.49, 12.59, 12.69, 12.81 | FREF samples 1, 2, 3 and 0 rise, so sample 1 caught FREF first |
| 13.20, 13.31 | sel changes from code 2, left by the preset FREF edges at power-up, to code 1 |
| 13.45 | trig rises (synchroniser 1 at 13.33) |
| 13.45 to 13.56 | the select latch, open while rel1 is high, passes the code: the mux gate of ph2 shuts and that of ph1 opens |
| 13.49 | the request falls |
| 13.36 to 14.01 | the release clock stays high: rm sits at 0.53 to 0.87 V while ph1 is high and ph2 low with both gates half open, so the edge at about 13.9 ns is lost |
| 14.49 | rel1 takes the low request one release edge late |

The code had to change at the realigning edge, from the code of the FREF edge before it, and sample 1 rose only 100 ps before sample 2. Select flop 2, which takes sample 1 when sample 2 rises, then had to flip with 100 ps of setup, and at ss it resolved slowly. The design relies on the code settling while the request is still high, so that a short pulse on the release clock moves no flop; here the switch came after the request had fallen.

## Why the div30 bench missed it

The bench's FREF edge before each arm comes at 3 ns, and at ss it leaves code 0, which no select flop has to leave the way select flop 2 did in the loop. Single realignments of the bench's deck at ss over 32 FREF phases 8.3 ps apart (scratch script on the bench's classes, schematic, attempt 16) gave 226 to 414 ps from the last mux gate switching to the request falling, at every phase where the code changed.

With that preset edge moved 267 ps earlier, so that it leaves code 1, the same deck shows the fault's mechanism. Near the phase at which the realigned code turns from 1 to 2 (FREF offset 75.33 to 75.35 ps in the bench's schedule), the same time fell as follows:

| FREF offset (ps) | 75.35 | 75.53 | 75.56 | 75.82 | 76.07 | 76.33 | 78.67 | 92.67 |
|---|---|---|---|---|---|---|---|---|
| mux switch to request fall (ps) | -480 | -142 | -125 | -44 | 1 | 27 | 128 | 224 |

At -480 ps the mux gates switched after rel1 had fallen. None of these runs gave a late edge (residual 243 ps in each), since the switch also has to meet a release clock edge, but the code settled after the trigger wherever the offset was within about 0.7 ps of that phase.

## Fix (div30 attempt 17)

Each FREF sample now passes three synchroniser flops on its own phase instead of two, and the request passes two release flops (rel1 and the flush) instead of three. The count of half-rate periods from the phase edge that caught FREF to the flush is unchanged, so the first FDIV edge lands where it did, and the code has one more half-rate period, 533 ps, to settle before the request falls.

The same scratch runs on attempt 17 (preset edge 267 ps earlier, schematic, ss), near its phase at which the code turns from 1 to 2 (62.73 to 62.77 ps):

| FREF offset (ps) | 62.77 | 62.80 | 62.84 | 62.91 | 63.01 | 63.65 | 64.29 | 70.00 |
|---|---|---|---|---|---|---|---|---|
| mux switch to request fall (ps) | 251 | 358 | 414 | 466 | 498 | 606 | 662 | 772 |

The time still falls toward that phase, as a flop's resolution must, but within 0.04 ps of it it stays 251 ps positive, where attempt 16 gave -480 ps at about the same distance. The loop bench's run at ss is in the realignment attempts record (attempt 17).
