# c2c: lane clock short of full swing at ss

## Cause

At ss (1.14 V, 125 C) the inverter behind the AC coupling swings only about 0.45 V, and the next inverter was DC-coupled to it. The threshold offset of that second inverter against the first one's bias point then decides where, and whether, the edges cross. With the divider bench driven like the tank, one of 30 ss mismatch samples (sample 30) kept lane0_q between 0.88 and 1.18 V and lane0_i below 0.74 V, and the other 29 spread from 58.8 to 129.4 deg. The divider outputs of a traced sample swung 0.63 V, so the divider was not the cause. A standalone run of one buffer at ss with 0.5 V of differential input gave no output edges for 4 of 8 seeds.

## Fix

The second inverter is now AC-coupled through 75 fF and self-biased like the first, so neither threshold offset reaches the chain. The input loads were raised from 1.2 to 1.5 kohm for a larger swing at the first inverter. An earlier try, one more inverter stage and a larger driver, did not help. A 10 um input pair, tried again with the tank drive, stopped the divider at ss (divider outputs at 40 mV), so the pair stays at 5 um.

## Status

Every ss mismatch run now gives edges (30 of 30). The second self-biased inverter still swings only about 0.6 V at ss (sample 30, traced), so the inverters behind it set most of the remaining edge spread. More gain in the self-biased stages is the next step.
