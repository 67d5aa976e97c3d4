# div30: fref_r next to the synchroniser edge

## Cause

In the first run of the half-period realignment at tt (schematic, a scratch deck of the div30 testbench, four phases a quarter period apart), the retime flops were clocked through two inverters and had 1 um master inverters, and the synchroniser used when Q caught FREF ran on I. fref_r then came 240 and 264 ps after an I edge in the two phases that Q caught on the same edge, 27 and 3 ps before the next one. The synchroniser took it on different edges, and the two residuals were -232 and -32 ps, one clock period apart where they should have been 67 ps apart.

## Fix

The retime flops got 2 um master inverters and lost their clock delay, which put fref_r 88 ps after the catching edge at tt. Each synchroniser was then moved to the opposite phase (the one used when Q catches FREF runs on Ib, and the counter with it), and the two inverters of clock delay went back into the retime block to centre the residual. fref_r then arrives between two edges of the synchroniser that uses it, and the same catching edge gives residuals that differ by the phase step alone.
