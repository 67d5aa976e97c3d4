# div30: TSPC phases high for a third of a period

## Cause

In the first cut of the half-rate release (attempt 10 of the realignment attempts record) the four phases were buffered straight from TSPC stages: ta toggling on I, tc taking ta one I edge later, and tb and td taking ta and tc on Ib. A TSPC output rises two gate delays after its clock edge (the second stage must discharge first) and falls one gate delay after it, so in a scratch run of the div30 testbench at tt (schematic, one realignment) each phase was high for about 190 of its 533 ps. The counter clock was high for 172 ps, h changed 124 ps after its rising edge, and fi, which takes h on the falling edge, missed it by 48 ps. FDIV came a half-rate period late (832 ps).

## Fix

Attempts 11 and 12 restored the duty from the complementary stages (a nor latch, then an aoi). The class was then changed to a ring of clocked inverters, whose rising and falling edges both come one gate after the clock edge (the div30 design note).
