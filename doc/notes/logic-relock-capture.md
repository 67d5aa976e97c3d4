# Relock pull-in

The first relock let the wide gear pull in any residual inside the TDC's range and used the acquisition bank only for a saturated word. On the nominal parameters the worst of 8 relocks took 122 cycles, against 125 for 1 us (model, omelock.sequence.relock).

## Cause

From a residual near 105 ps the tracking bank sits on its rail for about 11 cycles, and the edge then overshoots into the first TDC step past the threshold. Inside one step the word is constant, so only the integrator moves the edge, and it takes about 60 cycles in the narrow gear to leave a bin 6 ps from the threshold.

A second failure came with the first fix. Restoring the stored ACQ code as soon as the word was within two steps left the edge moving at up to 50 ps a cycle for one more cycle, because the code applied at that update still acts. At the fast parameters the edge overshot by 25 ps, the wide integrator took up the excess, and the loop then held one TDC step off for about 80 cycles.

A third came from loss of lock. After a 300 ps phase hit in lock, lol started a relock with TRK still on its top rail, 8 units (about 2.3 ACQ steps) above what I asks for. The acquisition bank settled 2 to 3 codes from the stored one, never met the restore condition, and after 32 updates the sequencer fell back to a cold start.

## Fix

The relock captures with the acquisition bank, a type-I loop around the stored code, until the word is within RELOCK_CAPTURE = 2 steps and the code applied is within one code of the stored one. The stored code is then restored exactly and the wide gear takes over. The relock also reloads TRK from the stored I. The worst of 20 relocks after power-down at each of the nominal, slow and fast parameter sets then took 21 to 23 cycles, and a 300 ps phase hit in lock was back under 5 ps 21 to 26 cycles later through a relock (model).
