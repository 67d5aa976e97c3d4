# TDC sweep with overlapping events

To bring the TDC bench near 5 minutes of CPU a corner, the transfer sweep now starts each event before the far stages have decided the one before it, about 0.7 ns apart against the 1.6 ns that FREF takes to reach the last stage at ss. Each stage's bit is read when its own clock falls. This works only while every stage still finds FDIV at the right level on its own clock edge, and the first two schedules broke that at ss.

## Cause

- With events 0.49 ns apart and FDIV low for only 145 ps before some edges, the FDIV input buffer carried the short low level into the next edge. Its node drives the 2 um by 0.4 um offset trim and had not settled, so the delay from the div pin to the line moved by up to 30 ps from one event to the next (ss, transfer deck with the line nodes written out). Stages 0 to 9 read nonsense.
- With every low level held for 300 ps, the early half still failed at ss for FDIV more than 35 ps late. A high level on the slow line grows by about 11 ps a cell at ss, so after 16 slow cells the previous event's FDIV pulse was still high when the clock of stages 0 to 4 arrived, and they read FDIV as early. The codes in the window dropped by up to five, which would have spoiled the step and the offset.

## Fix

The schedule (omelock/tdc.py, plan) keeps every low level of FDIV and FREF at least 300 ps, keeps FDIV high past the latest threshold, and lets the next FREF edge reach the earliest threshold only 180 ps after the previous FDIV fall would, on top of the 185 ps reach and a 60 ps guard. Events are now 0.67 to 0.76 ns apart. The post script fails when the pin edges do not match the plan, and it resolves stage thresholds outward from stage 16, so a far stage that misreads stops its half-line instead of giving a false threshold.

## Agreement with isolated events

A bit's threshold depends on how long FREF was low before the edge and on how long the flop evaluates before its bit is read. We swept stages 14 to 17 at tt (transfer deck, 2 ps steps at the sources) with four timings:

| Events | FREF low | Read after | Stage 14 | Stage 15 | Stage 16 | Stage 17 |
|---|---|---|---|---|---|---|
| 8 ns cycle, as in the top level | 4 ns | 4 ns | -18.1 | -10.1 | -2.5 | 3.6 |
| 2.6 ns cycle | 2.3 ns | 0.25 ns | -14.3 | -10.2 | -0.3 | 6.2 |
| 2.6 ns cycle | 0.3 ns | 2.3 ns | -18.1 | -12.5 | -4.7 | 1.9 |
| overlapped sweep of the bench | 0.37 to 0.46 ns | 0.3 ns | -16.4 | -10.1 | -2.4 | 3.6 |

A longer low level moves the thresholds by about +2 ps and a later read by about -2 ps, so the overlapped sweep, with both short, lands within the 2 ps resolution of the top level's timing at tt. At ss, isolated 8 ns events placed stage 15 at -15.1 ps and stage 16 at -7.3 ps, against -15.1 and -5.1 ps from the overlapped sweep, so the offset from the sweep may sit up to one 2 ps sweep step late there. We have not run isolated events at ff.
