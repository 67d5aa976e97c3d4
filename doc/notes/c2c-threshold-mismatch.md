# c2c: edge position set by inverter mismatch

## Cause

The first c2c had a small self-biased inverter (2 um NMOS, 4 um PMOS) after the AC coupling and three more inverters behind it. The internal edges were slow (about 7 mV/ps at the second inverter), so threshold and strength mismatch of those inverters moved the output edges. A lane buffer in the second sample of the first tt mismatch run of the divider bench had a 45 % duty cycle, and lane 0 read an I/Q spacing of 80.3 deg.

## Fix

The self-biased inverters and the chain behind them were made three times larger, and the input stage swing was raised to 0.6 V. This reduced the spread but did not remove it (see the divider's attempts record). The edge position of a CMOS chain driven from a small swing remains the largest error in the I/Q spacing.
