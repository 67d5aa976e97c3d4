# TDC arbiter offset

With symmetric lines and no trim, the first accurate coarse run at tt placed the 16/17 boundary near +35 ps. The TSPC flop still reads its data as early when the data edge trails the clock by up to about 35 ps, because the clock must first discharge the evaluation node and a data edge that lands in that time still pulls the input node down and stops it.

The offset applies to every stage alike, so one trim at the inputs removes it. We load the node between the two FDIV input inverters with an NMOS gate of 2 um by 0.4 um, which delays FDIV by 34 ps at tt (one event in a scratch copy of the testbench). It is made of the same devices as the step, so it should follow dt over the corners, and the offset at each corner is in the results of the TDC design note.
