# div30: phase ring in power-down

## Cause

In power-down the c2c parks I and Ib both low. Every clocked inverter of the phase ring takes the complement of its clock from the other clock, so with both low each one has its PMOS half open and its NMOS half shut. Each stage can then only pull its output up, and only while its input is low, while the weak keepers pull the complementary nodes apart. The ring has no stable state: its nodes rest between the rails and the phase buffers behind them conduct. The power-down bench at tt (schematic, the cell of attempt 14) gave 712.5 uA for the whole IP, against 103.2 uA with the former div30 (design review case RV6-3 and the power-down current attempts record).

## Fix tried

Each pair of stages took the complement of its own clock from a local inverter, so with both clocks low every stage is shut and the keepers hold the ring. One power-down bench run at tt (schematic, scratch copy of the cell) gave 277.5 uA. The change moves the stages' PMOS clock by one inverter in normal operation, and it has not been run in the div30 bench, so it is not in the cell.
