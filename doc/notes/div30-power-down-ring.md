# div30: phase ring in power-down

## Cause

In power-down the c2c parks I and Ib both low. Every clocked inverter of the phase ring takes the complement of its clock from the other clock, so with both low each one has its PMOS half open and its NMOS half shut. Each stage can then only pull its output up, and only while its input is low, while the weak keepers pull the complementary nodes apart. The ring has no stable state: its nodes rest between the rails and the phase buffers behind them conduct. The power-down bench at tt (schematic, the cell of attempt 14) gave 712.5 uA for the whole IP, against 103.2 uA with the former div30 (design review case RV6-3 and the power-down current attempts record).

## Fixes tried

- A local complement of its own clock for the PMOS of every stage, so that with both clocks low every stage is shut. The power-down bench gave 0.555, 4.59 and 0.506 uA at tt, ss and ff, but in the div30 bench at ss the PMOS, one inverter later than the NMOS, put the first realigned edge 575 to 709 ps late, FDIV high for 44.7 % of its period, and the illegal-state run found no legal period (scratch runs, schematic). The same complement on one pair of stages alone failed at ss too, in the sweep with the complement on td and tb and in the illegal-state run with it on ta and tc.
- A nand and a nor with pd in front of the ring, so that I rests low and Ib high inside div30. At ss the two gates put about 20 ps between the ring's clocks and 85 to 100 ps of delay before them, the ring nodes reached only 0.97 to 1.07 V, and the realigned edges came 1 to 2.8 ns late.

## Fix

The c2c parks outb at vdd instead of vss (a 0.3 um PMOS gated by run in place of the 0.3 um NMOS on the second input of its outb side), so div30 sees I low and Ib high in power-down. ta and tc are then shut, td and tb pass the complements of tc and ta, and the keepers hold a state in which no stage conducts. The ring itself is as in attempt 14, clocked by I and Ib directly. The power-down bench (schematic, extracted DCO) gave 0.546, 8.29 and 0.498 uA at tt, ss and ff (the design note of div30 holds the CI figures).
