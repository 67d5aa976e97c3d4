# div30: preset synchroniser at ss

## Cause

In the standalone div30 deck at ss (schematic, ideal clock behind 100 ohm) the synchroniser flops b, c and d had a clock-to-output delay of about 258 ps on a 266.7 ps period. b then changed just before the next ck edge, c took it one cycle late in some runs, and the NAND3 that starts the load pulse settled only at the edge where the load flop samples it. The load pulse came out three cycles long or split in two.

The same run showed that load, now high for two edges in a row, dips in its second cycle like every TSPC output that stays high, and at ss the dip crosses mid-rail.

## Fix

The transmission gates of b, c and d went from 0.5 um to 1 um and the shared ckb inverter from 2/1 um to 4/2 um. In the same deck b then follows its clock edge by 128 ps at ss.

The load dip is not fixed. In the standalone deck at ss load rose, fell back within its first cycle and rose again for one more cycle, and fdiv rose 27 cycles after the last ck edge inside load where 24 are wanted. The load flop needs a static output stage, and the ss and ff rows of the testbench must be run again after that.

We also tried to clock b from ck delayed by two inverters, to keep fref_r clear of its edge at ss. b then reached c too late and the load pulse grew by a cycle, so that change was removed.
