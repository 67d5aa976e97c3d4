# div30: phase latch too slow at ss

## Cause

Attempt 11 set and reset a nor latch from each complementary pair of TSPC phase stages (ta and tc, td and tb), so that each phase rose on one stage's rising edge and fell on the other's. The nor gates had two 1 um PMOS in series. In a scratch run of the div30 testbench at ss (schematic, clocks only) the TSPC outputs reached only 0.96 V, the latch took about 200 ps to flip, and its output was high for 100 ps at 0.86 V, so ph0 never switched and the counter had no clock.

## Fix

The latch was replaced by an aoi (attempt 12), and later the TSPC phase stages by clocked inverters (attempt 13).
