# div30: half-rate clock at ss

## Cause

The half-rate clock went through two forms before the one in place. Both were run in a scratch deck of the div30 testbench at ss (schematic, one realignment, internal nodes written).

- A gated clock, ckc and a latch of t or flush. At ss the low phase of ckc at the latch lasted about 100 ps, and the latch output reached only 0.55 V within it, so the gated clock gave runt pulses and the counter stepped on some full-rate edges.
- t as a static master-slave flop with a nor in its loop (t = nor(t, hold)). At tt its slave node also drove the clock buffer, and t toggled every 1.5 cycles. With a light load it toggled at tt, but at ss the half-rate clock still had a period of three cycles.

## Fix

t is one TSPC stage with the nor as its first stage, like the ring stages of the first cut that ran at ss. It drives a 2/1 um inverter, and the clock buffers follow that. In the ss deck its period is 533 ps except for the one held cycle at each release.
