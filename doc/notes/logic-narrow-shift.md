# Bumpless gear shift in the bang-bang regime

After a relock on the nominal parameters, one run in sixteen took 1.16 us to stay under 5 ps. The edge reached the TDC's threshold in the wide gear within 25 cycles, then walked to -7 ps after the shift to the narrow gear and came back only about 100 cycles later (model, omelock.sequence.relock, seed 5, phase 200 ps).

## Cause

The shift adds (ALPHA_WIDE - ALPHA_NARROW) e to I so that y does not jump. Settled at the threshold, e is a single sample of plus or minus half a step, so the shift stored 0.035 steps in I, about a quarter of a tracking unit of frequency, which the narrow integrator removes only slowly.

## Fix

The sequencer shifts to the narrow gear without the bump, once the edge has settled. TRK then moves by that quarter unit for one cycle only. The automatic shift of an idle logic keeps the bump, since a bench may shift during a transient, where it is needed. With this and the relock fix (Relock pull-in), the same relock stays under 5 ps from 19 cycles after pd falls.
