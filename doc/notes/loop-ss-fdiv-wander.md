# Model comparison at ss spoilt by FDIV edge wander

The ss run of the loop bench (`signoff sim signoff/omelock.toml loop --corner ss`, commit 88d0e74) gave model_error_pct = 37.1 against the specification's 20, while tt gave 0.62. The replay followed the first two cycles and then drifted off: at cycle 2 the transistor run's error went from -46.6 to -53.2 ps while the replay went to -42.5 ps.

We read the DCO's frequency from the I clock in 2 ns windows of the same run. It sat 0.63 MHz above the search deck's fit at every tracking code, and after each step down of TRK it stood 1.5 to 2.1 MHz higher for the first 2 ns and settled in about 4 ns. That transient moves the FDIV edge by less than 1 ps a step, so the DCO does not explain the miss.

The FDIV edge does. Measured from the I clock edge that launches it, the FDIV edge's delay changed from one period to the next by -16.4 (the first period after the realignment), -9.0, -5.8, +3.0, -3.0 and +2.9 ps at ss, and by no more than 0.13 ps at tt. Every period still held 30 I cycles. The replay has no such term, and a few ps a cycle against a 29.8 ps step is most of the 37 %.

Cause, as far as these runs show: div30's output at 125 C moves by several ps from period to period. We have not found which node. The ring's dynamic TSPC nodes leak most at ss and 125 C, the output flop's keepers are weakest there, and the TDC's input load at the FDIV edge may differ with the word it last held; a divider run with a fixed load would tell these apart. The row stays missed at ss until the divider's output is steady or the model carries a measured FDIV wander; the loop bench does not change the row or its comparison.
