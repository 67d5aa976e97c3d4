# Kick phases bunched in half the cycle

The first kick run placed its 24 kicks every 2 + 1/24 nominal DCO cycles (133.3 ps). The DCO ran at 7.43 GHz, not 7.5, so each kick moved 0.023 of a cycle instead of 0.042, and the kicks covered 0 to 1.3 rad and 4.3 to 6.2 rad only. The impulse sensitivity between was interpolated across more than 3 rad.

We now place the kicks from the rising crossings of the mid-code run, which is the same deck up to the first kick, at its measured period. The spacing is 1 + 7/16 cycles, and since 7 and 16 are coprime the 16 kicks land on every sixteenth of the cycle (we first used 20 kicks 1 + 11/20 cycles apart, and cut them to 16 for the CPU budget). The kick phase is taken from the crossing before the kick and the mean period, because the crossing after it has already moved by the kick.
