# div30 attempt 17: the benches' arm came before the trigger followed their short FREF pulses

## Cause

Attempt 17 adds a third synchroniser stage, so div30's trigger follows a FREF fall about 2.2 ns later at tt. Both benches start with short FREF pulses and armed div30 soon after the last one fell: the div30 bench at 4 ns after a fall at 2 ns, the loop bench at 4 ns after a fall at 3.5 ns. The trigger's fall from that pulse then came after arm rose, so en was set on it. In the div30 bench div30 realigned on the preset edge at 3 ns, and the first residual read 2460.6 ps at tt and 2923.7 ps at ff (div30 bench runs of attempt 17, schematic). In the loop bench the request lasted only until the arming edge reached the trigger, and at ff no realigned FDIV edge reached the window (loop bench run of attempt 17, extracted DCO). A steady 125 MHz FREF, as in the product, leaves half a FREF period between a fall and the next arm, so the race belongs to the benches' stimuli.

## Fix

The div30 bench's first arm rises at 5.5 ns (omelock.realign, ARM_RISE), and the loop bench's arming FREF edge comes at 7 ns (omelock.loop, ARM_EDGE). In CI11 (clean-clone CI run of e2b117f) every first residual of the div30 bench lay within its corner's range (schematic), and the loop bench locked at tt, ss and ff with its first realigned edge 65.1, 110.4 and 32.1 ps from FREF (extracted DCO).
