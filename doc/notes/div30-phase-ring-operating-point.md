# div30: phase ring and the operating point

## Cause

At the operating point I is low and Ib high, so td and tb of attempt 14's phase ring are open and ta and tc are held only by their weak cross-coupled keepers, a bistable loop. In the first scratch run of the ring at ff (schematic, div30 testbench with gmin stepping off, as the sweep runs are) source stepping failed and ngspice gave no operating point. The whole top level with the same cell found none at tt and ff in the loop bench's transistor run, and the power-down bench none at ff.

## Fix

The testbenches of attempt 14 set ta low and tc high in their .ic lines: the div30 testbench beside the clock levels it already held there, and the loop bench's transistor deck and the power-down bench through the top level's instance. Attempt 14 is not in the product (realignment attempts record).
