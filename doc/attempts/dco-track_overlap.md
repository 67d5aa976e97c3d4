# track_overlap

The row asks for the TRK span over the largest ACQ step to be at least 1.2 at every corner. Every attempt below is a schematic run of the DCO bench at tt.

| Attempt | Change | track_overlap | Largest ACQ step | TRK span |
|---|---|---|---|---|
| 1 | first cut, varactor gates held by 104 kohm rppd behind a 2.1 fF MIM | 0.10 (missed) | 13.5 MHz | 1.3 MHz |
| 2 | gate bias by a 0.15/1 um PMOS, ACQ bits resized | 2.28 (met) | 6.0 MHz | 13.7 MHz |
| 3 | pair widened to 160 um, tail 1:35, PVT bits 17 % larger, fixed MIM 25 fF | 3.64 (met) | 3.75 MHz | 13.7 MHz |

In attempt 1 the 200 um rppd bar put about 10 fF on each varactor gate, which divided the varactor's swing to a tenth, and the ACQ MSB step was 13.5 MHz against a mean of 2.6 MHz. Attempt 3 is the current design, and its ss and ff figures are in the DCO design note.
