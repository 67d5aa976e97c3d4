# Band search decided by the realignment residual

The first band search took the sign of the error at the end of each window. On the nominal parameters it ended at PVT 15 where 17 was right, so the acquisition had to step PVT twice on rail evidence, about 40 cycles.

## Cause

With the target between codes 17 and 18, the trial code 16 for bit 4 is only 50 MHz slow, and a one-cycle window moves the edge by 53 ps. The realignment had left the edge 88 ps early, so the word still read early and bit 4 was cleared. Every lower bit was then set, which is the usual failure of a binary search: it ends just below the trial code that was misjudged. Sizing each window so that half of its own bit outruns the residual does not help, because a trial code can be close to the target at any bit.

## Fix

The sequencer stores the realigned word of each decision and decides on the change of e2 over the window, so the residual cancels. A tie takes the sign of the word, which only errs when the DCO is within about (residual - TDC range) / (window x 8 ns) of the trial code. The window is 2 cycles for every bit (25 cycles for the search instead of 46), and it is clamped to 3 so that the largest trial error stays within the 3 ns over which the TDC gives the right sign. On the nominal parameters every one of 16 cold starts then found PVT 17 (`python3 -m omelock.sequence --phases 16`, model).
