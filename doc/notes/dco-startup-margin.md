# DCO: start-up margin too small at ss

## Cause

The first pair was 20/0.13 um on a 2.5 mA tail. Its operating point at ss (1.14 V, 125 C) has the tail node at 0.34 V and the pair near 0.3 V of overdrive, so each device gave only 7.1 mS. With the tank at 2.63 mS (coil, banks and the pair's own output conductance) the margin gm Rp / 2 was 1.34 at ss and 1.63 at tt. The start-up run at ss grew from its 20 uA kick so slowly that it had not settled after 8 ns, and the post script failed the run, as it must.

The margin comes from an operating point and a small-signal admittance sweep of the whole bench circuit at mid code: the real part of the differential admittance at its zero crossing of the imaginary part is the tank conductance less gm / 2 of one device.

## Fix

- Pair widened to 160/0.13 um in 80 fingers, which moves it toward moderate inversion. gm/Id rises from about 6 to about 10 at ss.
- Tail mirror raised from 1:25 to 1:35 (3.5 mA nominal). With width alone gm levelled off near 18 mS, and the pair's output conductance grew with it.
- The pair adds about 2.4 fF a side for each micron of width, so the fixed differential MIM shrank from 237 fF to 25 fF, and the PVT bits were made 17 % larger to keep the span.

With 160 um and 1:33 the small-signal check gave 2.99 at ss, 3.25 at tt and 3.61 at ff, so the mirror went to 1:35. The tail current is above the 2 to 2.5 mA first-cut target. We did not reach a margin of 3 at ss with less current. At 2.5 mA a 60 um pair gave 1.88, and at about 3.3 mA pairs of 120 to 200 um gave 2.65 to 2.87.

## Bank pull-ups

The bank pull-ups that settle the switch nodes within 8 ns (see the note on bank settling) load the tank while their bit is open, and the MSB is open at mid code. With the 1.6 um MSB pull-up the margin at ss fell from 3.14 to 3.00 (op and AC of the bench circuit, standalone), so the mirror went from 1:35 to 1:36. The DCO bench now prints the margin itself (startup_margin) from the same operating point and AC sweep.
