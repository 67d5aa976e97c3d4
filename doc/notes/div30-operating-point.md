# div30: testbench operating point

## Cause

With the c2c that self-biases its inverters through a resistor, the c2c outputs rest near mid-rail at DC. The divider then sits with every clocked device half on, and the operating point of the div30 testbench did not converge (gmin and source stepping both failed at tt, after about 3 minutes).

## Fix

The testbench now holds ck_i and ck_qb at 0 V for the operating point alone with `.ic`. The transient then starts from a defined state, and the c2c outputs start switching within the first nanosecond. The top-level decks will meet the same problem wherever div30 and the retime flop hang on a c2c output.
