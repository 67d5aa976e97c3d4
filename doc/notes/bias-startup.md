# bias: start-up kick left on at ff

## Cause

The first start-up circuit sensed the core through the diode NMOS gate. A weak PMOS pulled a sense node up, and an NMOS gated by the diode node pulled it down once the core ran. At ff and -40 C the diode node sits near 0.37 V, close to that NMOS threshold, so the sense node stayed at 0.13 to 0.65 V and the kick kept injecting current (operating point, scratch runs at each corner).

## Fix

We now sense the core with a 10 uA PMOS copy of the mirror line against a weak NMOS sink, and drive the kick from a NOR of that node and pd. The sense node then swings to the rails, the kick is off at every corner (below 1 uV on its gate), and pd holds it off in power-down.

The same iteration showed a start-up of 206 ns at tt, set by about 6 pF of PMOS gate on the mirror line with 1 um long fingers. Fingers of 0.5 um brought it to 45 ns.
