# TDC sweep with overlapping events

To bring the TDC bench near 5 minutes of CPU a corner, the transfer sweep now starts each event before the far stages have decided the one before it, about 0.7 ns apart against the 1.6 ns that FREF takes to reach the last stage at ss. Each stage's bit is read when its own clock falls. This works only while every stage still finds FDIV at the right level on its own clock edge, and the first two schedules broke that at ss.

## Cause

- With events 0.49 ns apart and FDIV low for only 145 ps before some edges, the FDIV input buffer carried the short low level into the next edge. Its node drives the 2 um by 0.4 um offset trim and had not settled, so the delay from the div pin to the line moved by up to 30 ps from one event to the next (ss, transfer deck with the line nodes written out). Stages 0 to 9 read nonsense.
- With every low level held for 300 ps, the early half still failed at ss for FDIV more than 35 ps late. A high level on the slow line grows by about 11 ps a cell at ss, so after 16 slow cells the previous event's FDIV pulse was still high when the clock of stages 0 to 4 arrived, and they read FDIV as early. The codes in the window dropped by up to five, which would have spoiled the step and the offset.

## Fix

The schedule (omelock/tdc.py, plan) keeps every low level of FDIV and FREF at least 300 ps, keeps FDIV high past the latest threshold, and lets the next FREF edge reach the earliest threshold only 180 ps after the previous FDIV fall would, on top of the 185 ps reach and a 60 ps guard. Events are now 0.67 to 0.76 ns apart. The post script fails when the pin edges do not match the plan, and it resolves stage thresholds outward from stage 16, so a far stage that misreads stops its half-line instead of giving a false threshold.

## What remains

Against a sweep with 2.6 ns between events (so that every node settles), the overlapped sweep places the middle thresholds about 2 ps earlier in FDIV: 2.0 ps at tt (stages 12 to 19) and 2.3 ps at ss (stages 14 to 18), with the steps between them equal to within the 2 ps resolution. The offset from the overlapped sweep therefore sits about 2 ps below that of isolated events. We have not found which node carries the shorter FREF low time into the decision. The top level runs FREF with 4 ns low levels, closer to the isolated case.
