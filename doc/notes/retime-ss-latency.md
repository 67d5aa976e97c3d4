# retime: fref_r near a ck edge at ss

## Cause

At tt fref_r rises 234 to 238 ps after the Qb edge that sampled FREF, which puts it 157 to 161 ps after an I rising edge. In phase 0 of the first ss run of the div30 testbench (schematic) the latency was 348 ps and fref_r rose 1.8 ps after an I rising edge, inside the aperture of the first synchroniser flop. The preset can then slip by a whole ck cycle.

A standalone deck with the retime flop alone (clock from two sg13g2_inv_2, one kit inverter on q) splits the latency at ss into 254 ps for the six-inverter clock delay and about 110 ps for the slave and output. The clock delay sets the sampling moment and tracks the clock-to-output delay of fdiv over the corners, so it stays.

## Fix

The slave transmission gate went from 0.5 um to 1 um, the master inverter from 1/0.5 um to 2/1 um and the output inverter from 2/1 um to 1/0.5 um, since fref_r only drives one transmission gate in div30. In the standalone deck q now follows the Qb edge by 351 ps at ss (was 362 ps) and 235 ps at tt (was 252 ps). With this change (and a div30 variant that was later removed) phase 0 of the ss testbench run put fref_r 8.9 ps before an I rising edge, which is still inside the aperture. The clock delay later went from six to four inverters to follow the faster fdiv output (the note on the preset state), and fref_r then rose 88 ps after an I rising edge at tt, about 70 ps earlier than at first. ss has not been run with it, so this stays open.
