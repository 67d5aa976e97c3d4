# ACQ step in lock

When the integrator nears a rail in tracking, the sequencer steps ACQ by one and takes ACQ_INTEG, the I of one ACQ step, out of the integrator in the same update. The reset value of ACQ_UNITS behind it was 3.5 tracking units, from the first cut's 0.85 MHz unit and the plan's 3 MHz ACQ step. The fitted corners give a mean ACQ step of 2.85, 2.94 and 2.64 units at tt, ss and ff, so every ACQ step in lock left about 0.6 to 0.9 units of frequency error for the narrow integrator to take up. In the model (omelock.sequence.drift, committed corner files, a drift of 2 kHz a cycle either way over 4000 cycles) the edge moved by up to 14.5, 21.3 and 26.9 ps at tt, ss and ff. Lock held throughout.

We first set ACQ_UNITS to 2.8 units, the middle of the three means, and the same runs then gave up to 6.2, 19.8 and 16.5 ps. The extracted DCO's smaller tracking unit then moved the mean step to 3.9 to 5.0 units, and ACQ_UNITS is now 4.4 (see the note on the loop constants on the extracted DCO). On the extracted tt parameters the drift runs gave up to 7.4 and 24.2 ps.

What remains comes from the bank itself. The ACQ bits are not binary to within a unit: the step of a single transition runs from 2.2 to 3.8 units at tt, 2.2 to 6.4 at ss and 1.2 to 4.3 at ff (largest at the transitions that carry into bit 3 or bit 4). One ACQ_UNITS cannot match every transition, so the I that replaces a step is off by up to about 3.6 units at the code crossed. tests/test_sequencer.py lists the drift at the model's corners against 5 ps as a miss. Matching it would need the step of each transition, for example measured by the normalisation ramps at the two codes next to the stored one, or an ACQ bank whose bits are trimmed to binary.
