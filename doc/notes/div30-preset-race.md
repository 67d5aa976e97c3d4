# div30: preset setup and hold

## Cause

In the first working cut the load flop raised load one cycle before the counter edge that took the preset. With the c2c clock at tt (schematic, one phase of the div30 testbench) load crossed mid-rail only 30 ps before the clock fell ahead of the preset edge, since the load flop drives fourteen preset gates. The preset-high flops then had about 90 ps to charge their first-stage node through two PMOS in series. The loadb inverter was also strong both ways, so loadb released about 25 ps after the preset edge. A preset-high flop whose input was high then discharged its first stage before its second stage had evaluated. Flop 1 reached only 0.5 V and the counter came out of the preset in an illegal state.

## Fix

We changed two things:

- Load now lasts two cycles (a third synchroniser flop). The counter takes the preset on both edges, and only the second matters, so it sees load asserted a whole cycle ahead.
- The loadb inverter has a 2 um NMOS and a 0.5 um PMOS. It asserts loadb within a few ps of load and releases it slowly, well after the second stage has evaluated.

The preset count went from 26 to 25 cycles to keep the first fdiv edge in place.
