# div30: h missed its set at ss

## Cause

h is set and reset by two decoded counter states. In the first version the decode reached the master of the h flop through three gates after the set decode (set or h or flush, and with the reset decode, or with the flush), built from 1 um devices. In a scratch deck of the div30 testbench at ss (schematic, one realignment) the counter stepped correctly, but the next value of h rose only about 60 ps before the rising edge of t, and h stayed low. fdiv then stopped after its first period.

## Fix

The flop now holds h inverted, so the decode reaches its master through two gates with 2 um devices, and an inverter after the flop gives h for the output flops. The or with the flush after the reset was dropped: the flush holds the counter at a state that neither decode matches, so h is set on the second edge of t in a flush. The bit-level copy in omelock.realign follows the same logic and still gives the same first edge from every state for flushes of four cycles or more.
