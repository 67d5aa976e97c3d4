# div30: phase ring and the operating point at ff

## Cause

At the operating point I is low and Ib high, so td and tb are open and ta and tc are held only by their weak cross-coupled keepers, a bistable loop. In the first scratch run of the ring at ff (schematic, div30 testbench with gmin stepping off, as the sweep runs are) source stepping failed and ngspice gave no operating point.

## Fix

The div30 testbench sets ta low and tc high in its .ic line, beside the clock levels it already held there for the same reason. The loop bench, which includes div30 in the whole top level, has not been run with the ring.
