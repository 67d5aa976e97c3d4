# acq_overlap

The row asks for the ACQ span over the largest PVT step to be at least 1.2 at every corner. Every attempt below is a schematic run of the DCO bench at tt.

| Attempt | Change | acq_overlap | Largest PVT step | ACQ span |
|---|---|---|---|---|
| 1 | first cut, rppd bias resistors on the bank nodes | 0.93 (missed) | 87.0 MHz | 80.8 MHz |
| 2 | rppd replaced by weak MOS pull-ups and pull-downs, bits resized from fitted open-switch capacitance | 1.67 (met) | 50.7 MHz | 84.7 MHz |
| 3 | pair widened to 160 um, tail 1:35, PVT bits 17 % larger, fixed MIM 25 fF | 1.56 (met) | 51.0 MHz | 79.4 MHz |

In attempt 1 the PVT bank was super-binary (the step at 15 to 16 was 86 MHz against a mean of 52 MHz) because each bit's bias resistor added a fixed 5 fF that cost the small bits more than the large ones. The cause and fix are in the note on the bank bias parasitics. Attempt 3 is the current design, and its ss and ff figures are in the DCO design note.
