# div30: select latch opened after the trigger at ss

## Cause

The clock select latch first followed the retime block's code while the counter flush was high. The flush is the request three release edges late, and in the div30 testbench FREF was low for only 2.5 ns before each realigning edge. At ss the retimed FREF falling edge reached trig 1.8 ns after FREF fell, the kit flop en and the request gates took 0.5 ns more, so the flush rose 10.2 ns into the run, after the trigger of the realigning edge at 10.0 ns (scratch run, schematic, one realignment). The release flops took the trigger on the old phase, the clock then switched, and the residual was 693 ps.

## Fix

The latch is open while rel1, the first release flop, is high, so the code is taken two release edges earlier. The testbench holds FREF low for half its period (4 ns) before each realigning edge, as FREF is in the loop. The muxes can now switch before the flush reaches the counter, and the counter is flushed for at least two of its edges afterwards.
