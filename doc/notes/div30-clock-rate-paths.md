# div30: paths at the clock rate miss the cycle

## Cause

The first version of the self-correcting divider ran the whole count on ckc: a divide-by-three and a divide-by-five in TSPC stages, a terminal-count flop decoding one state in fifteen, and an output flop that toggled on every terminal count (f = f xor tc). Each loop held a flop, an inverter for the complement that the next TSPC gate needed, and one or two gates.

In the div30 testbench at tt (schematic, a scratch deck of the same circuit) the decode built from kit gates reached the terminal-count flop about 10 ps before the clock edge, and the flop missed it. With faster gates the toggle loop settled, but its master node reached its level only about 20 ps before the edge. At ss the TSPC outputs rose 141 to 144 ps after the clock edge, and the divide-by-five ran with a period of six and the divide-by-three with a period of two, because the complement inverter in each loop came too late.

## Fix

Only t (one TSPC stage with no inverter in its loop) and the two retiming flops at the output run on every edge. The divide-by-three, the divide-by-five and the set-reset flop h run on a gated clock that fires on every other edge, so each of their paths has two clock periods. The toggle is gone: h is set and reset by two decoded states eight steps apart, and fdiv is the and of h retimed once and twice, which gives 15 cycles high and 15 low.
