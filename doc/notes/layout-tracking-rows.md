# DCO layout: tracking units shorted in pairs

## Cause

When two tracking units were stacked in one row, the outer unit's control line ran on Metal4 across the row at the height of the inner unit's MIM via stack, whose Metal4 pad sat on it. The control of unit k+8 was then shorted to the varactor gate of unit k, and the match found eight fewer NMOS and PMOS devices, since each pair of units had become parallel.

## Fix

The via stack to each tracking MIM now lands on the plate's upper part, 0.6 um below its edge, clear of the Metal4 control line. The match then passed.
