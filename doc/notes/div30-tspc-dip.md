# div30: TSPC output dips

## Cause

The first cut used nine-transistor TSPC flops everywhere, including the preset synchroniser and the last counter stage that drives fdiv. A TSPC output that stays high dips in every cycle, because the third stage pulls it down through the clock NMOS until the precharged second-stage node has discharged. In the schematic at tt (kit-inverter clock, scratch testbench) the dip reached 0.59 V on q14, and the synchroniser outputs crossed mid-rail in each cycle. One such dip cut the load pulse short, and the counter left the preset in an illegal state with fdiv pulsing three times a reference period.

Inside the ring the dips do no harm. The next TSPC stage only listens to its input while the clock is low, and the dips happen while it is high.

## Fix

We now use static master-slave flops (transmission gates with clocked keepers) wherever an output leaves the ring:

- the two synchroniser flops and the pulse-width flop (b, c, d),
- counter flop 14, which drives fdiv,
- the retime flop.

The load flop stays TSPC because its output is never high for two edges in a row, so it has no dip.
