# div30: no operating point at ss and -40 C

## Cause

At the ss_cold crossing (ss, 1.14 V, -40 C, wcs passives) the div30 testbench stopped before its first time step. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node of the bias block came out as nan, although the `.ic` on the c2c outputs was in place. The same deck converged at -20 C and failed again at 0 C, and without div30 and the retime flop it converged at -40 C, so we take it as a convergence problem of the stacked TSPC and static stages rather than a circuit that has no operating point.

Raising gmin to 1e-11 or the Newton iteration limits did not help, nor did rshunt at 1e13 or 1e14 ohm (scratch copies of the deck, operating point and first 20 ps only).

## Fix

The testbench now sets `rshunt=1e12`, which puts 1 Tohm from every node to ground. It leaks 1 pA at 1 V and moves a dynamic TSPC node by well under a millivolt in a clock period. With it the operating point at ss_cold converges and the run starts.
