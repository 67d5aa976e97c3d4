# c2c: cross-coupled inverters latched at ss

## Cause

Weak cross-coupled inverter pairs were added between the out and outb paths to pull their edges together. At ss the divider swing into the c2c fell to 0.22 V, the path inverters lost gain, and the cross-coupled pairs held their state. The lane clock stopped at vdd.

## Fix

The cross-coupled pairs were removed. Both paths are now plain inverter chains from their own self-biased inverter.

The pairs were tried once more after the divider bench was driven like the tank, with 1/2 um pairs at the second stage and 2/4 um pairs at the third. At ss with 3 mismatch samples, two runs drifted by 4 and 8 deg from cycle to cycle and one lost its Q edges, so the pairs stay out.
