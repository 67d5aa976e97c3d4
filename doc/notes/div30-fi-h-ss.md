# div30: fi missed h at ss

## Cause

fi takes h on the falling edge of the counter clock, half a period (267 ps) after h changes on the rising edge. h reached fi's master through the h flop's slave inverter and a further inverter. In a scratch run of the div30 testbench at ss (schematic, one realignment) h changed 176 to 225 ps after the rising edge, 31 to 77 ps before the falling edge, and fi took it one half-rate period later. FDIV came 691 ps late at ss while tt and ff were within 23 ps.

## Fix

fi's master takes the slave node of the h flop, which has the polarity of h and changes one slave gate after the edge. The slave is open while fi's master is, so the node is driven whenever fi listens. In the next run at ss the residual at the same phase was 185.7 ps and every period held 30 cycles.
