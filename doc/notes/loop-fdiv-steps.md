# Behavioural FDIV edge misplaced by large steps

With `set xtrtol=7` in the settling run the loop pulled a 29 ps phase step to zero in eight cycles, then wandered between -36 and 0 ps and never locked. From cycle 15 on, the FDIV edge at the TDC pin stood up to 20 ps away from the edge the behavioural model asked for (the lag node), and the error changed from cycle to cycle.

Cause: with the default trtol the truncation check let the solver step across the steep part of the model's tanh edge and of the buffer after it, so the edge time was set by where the steps fell.

Fix: the settling run keeps ngspice's trtol of 1 for XSPICE decks, under which the pin edge follows the lag node within about 1 ps. The transistor run keeps `set xtrtol=7`, because its 2.7 ps step ceiling resolves every edge.
