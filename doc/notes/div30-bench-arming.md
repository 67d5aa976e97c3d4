# div30 bench: first realignment on the clearing pulse

## Cause

The bench starts with FREF pulses while arm is low, so that en and done in div30 are cleared before the first realignment. In the first version these pulses ended 0.5 ns before arm rose. FREF reaches trig in div30 only about 1.4 ns after its edge at tt (the retime flop, three synchroniser flops and the mux), so en was set from a clearing pulse, the divider realigned on the clearing FREF edge, and the first residual read 3236 ps.

At ss the same latency is about 2.6 ns. Between two realignments arm was low from 1.5 to 4.5 ns after the realigning edge, and the falling trig that should clear en came 4.6 ns after it, so at ss en was never cleared and only the first realignment of a run took place.

## Fix

The clearing pulses now run from 1 to 3 ns and arm rises at 5 ns, 2 ns after the last of them. Between realignments arm stays low until 6.5 ns after the realigning edge.
