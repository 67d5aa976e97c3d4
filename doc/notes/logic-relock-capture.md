# Relock pull-in

The first relock let the wide gear pull in any residual inside the TDC's range and used the acquisition bank only for a saturated word. On the nominal parameters the worst of 8 relocks took 122 cycles, against 125 for 1 us (model, omelock.sequence.relock).

## Cause

From a residual near 105 ps the tracking bank sits on its rail for about 11 cycles, and the edge then overshoots into the first TDC step past the threshold. Inside one step the word is constant, so only the integrator moves the edge, and it takes about 60 cycles in the narrow gear to leave a bin 6 ps from the threshold.

A second failure came with the first fix. Restoring the stored ACQ code as soon as the word was within two steps left the edge moving at up to 50 ps a cycle for one more cycle, because the code applied at that update still acts. At the fast parameters the edge overshot by 25 ps, the wide integrator took up the excess, and the loop then held one TDC step off for about 80 cycles.

## Fix

The relock captures with the acquisition bank, a type-I loop around the stored code, until the word is within RELOCK_CAPTURE = 2 steps and the code applied is within one code of the stored one. The stored code is then restored exactly and the wide gear takes over. The worst of 40 relocks at each of the nominal, slow and fast parameter sets then took 21 to 22 cycles (model).
