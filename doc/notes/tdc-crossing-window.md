# TDC bench: window not covered at ss and -40 C

## Cause

The TDC transfer bench plans its fine sweep at the sources and reads the phase at the TDC pins. The fine part runs from -60 to +74 ps, which leaves about 10 ps for the skew of the two drivers. At the ss_cold crossing (ss, 1.14 V, -40 C, wcs passives) the drivers put FDIV 9.2 to 10.1 ps earlier at the pins than at the sources, so the last pin phase inside the window was 61.9 ps against the 62 ps that the step figure needs. The skew also varies by about 0.9 ps from event to event, in a pattern that repeats every four events, which fits the interpolation error of the 10 ps step limit (see the note on the TDC time step). Two neighbouring pin phases are therefore 2.59 ps apart, over the 2.5 ps the figure allows.

The bench stopped with "the sweep does not cover the -64..+64 ps window" and printed no step, so the tdc_step row has no figure at ss_cold. The TDC itself works there: tdc_far met its row at the same crossing, and the run's words have no bubbles and no unread stage. Read outside the bench, with the two window checks left out, the same words give 16 levels inside the window (8.5 ps a level) and a fitted LSB of 8.63 ps. This is not a bench figure and judges nothing.

## Status

Not mended. Widening the fine part would cover the window, but the gap needs either a finer sweep or a smaller step limit, and both add to a bench that CI runs at every corner and again under a planted fault. The crossing is listed as pending.
