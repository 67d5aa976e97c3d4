# Quantised loop four times faster than designed

The linear loop at the normalised gain gives 1.83 MHz and 1.18 dB at tt. The quantised loop in lock, with the same G from the sequencer's normalisation, every noise source and a 1 ps tone on FREF, gave 7.9 to 8.4 MHz over four positions between tracking codes in our first tt run, and 5.2 to 6.5 MHz at every corner in the make model run, so bandwidth_high fails.

The cause is the TDC's gain in lock. The FDIV edge wanders by about 0.4 ps rms around the threshold, far less than the 7 ps step, so the TDC acts as a bang-bang detector whose mean gain is about 1/(sqrt(2 pi) sigma), several times 1/dt. The loop's gain, and with it the bandwidth, rises by that factor. The carried rounding residue removes the tracking bank's dead band but not this.

The fix the architecture plans is to dither the TDC's reference delay over one step in sub-steps, which restores a mean gain of 1/dt. We tried it in the model only, as a script outside the project: eight sub-steps over one step, visited in a permuted order, added to the TDC input each cycle. With the first tt parameters the quantised loop then gave 1.61 to 1.86 MHz and at most 1.01 dB at the four positions, and 0.40 ps rms of wander against 0.42 ps without it. With the make model parameters it gave 1.5 to 1.9 MHz at every corner, but 1.74 dB of peaking at ff (the attempts record has the table). The dither is not built in the TDC or the logic, so the model keeps the loop as built and the row stays unmet until it is.
