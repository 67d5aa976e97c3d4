# div2: divider stopped at ss

## Cause

The clock switches were DC-coupled to the second amplifier stage, whose output level is vdd less the drop across its load. At ss (1.14 V, 125 C, wcs resistors) that level fell from 0.78 V to 0.67 V, the latch current halved and the latches stayed at their balanced point. The nominal ss run printed no I edges.

## Fix

The amplifier now drives the switches through 300 fF caps, and the switch gates take their DC level from the ibias diode through 3 kohm. The rest current of the switches is then a mirror of ibias at every corner.
