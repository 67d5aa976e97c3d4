# First realigned FDIV edge off the divider's train at ss

With the tracked FREF edges timed from the first realigned FDIV edge, the ten transistor cycles started in lock at tt (first error -19.58 ps against a step of -20.75 ps) but not at ss, where the first error was -46.23 ps against -29.82 ps, more than one TDC step (9.94 ps) away (`signoff sim signoff/omelock.toml loop --corner ss`, commit 88d0e74). start_ok was 0, so the run failed.

Cause: the period from the first realigned FDIV edge to the next was 16.7 ps shorter than 60 DCO cycles, while every later period was within 7.3 ps of 8 ns and all held 30 I cycles. The first edge out of the preset leaves the divider about 17 ps later than the steady train does. The same run put that edge 1.12 ns after FREF edge 5, far outside the realignment's design residual, which is the divider's own row (realign_first_edge) to judge.

Fix: the reference source keeps one more fixed edge at 125 MHz and times the tracked edges from the FDIV edge after the first realigned one. This costs one reference cycle (about 3 minutes of CPU at tt) and leaves the step independent of how the preset's first edge comes out.
