# Operating point of the whole top level

The transistor run first stopped at its operating point: gmin stepping and source stepping both failed, and the transient operating point ran into a timestep too small. With `uic` instead, the run started from zero, and the bias block needs 43 ns at tt and 63 ns at ss to start, all of it at the 2.7 ps step ceiling.

Cause: the TDC and div30 hold dynamic TSPC nodes, and div30's ring has no defined state before its first preset, so the matrix has nodes with no DC path.

Fix: `.options rshunt=1e9` gives every node a 1 Gohm path to ground, which leaks at most about a nA and converges the operating point at tt. The run now starts with the bias at its operating point and the tank kicked 50 mV apart, so the DCO oscillates within a few ns and the realignment can be armed at the fifth reference edge.
