# DCO banks: switch nodes took tens of ns to settle

## Cause

In the first cut every PVT and ACQ switch node was held by a 0.15/0.5 um PMOS (open) and a 0.15/0.5 um NMOS (closed), whatever the size of the bit. Every bench started its codes from an operating point, so none of them saw a code change. A scratch run at ss (standalone ngspice, the DCO bench circuit, PVT 15 to 16 at 2 ns) showed two slow parts:

- The port's standard-cell driver (sg13g2_inv_1 in the top level) takes about 2 ns to swing the gate of the 299 um MSB switch, and the weak pull devices share that gate.
- The opened MSB node was pumped to -0.35 V by the switch's channel charge and then rose at about 13 mV/ns through the 0.15/0.5 um pull-up. At 39 ns it was still at 0.08 V and the DCO ran 53 MHz below its final frequency. The closed bit 3 took about 30 ns to reach vss.

## Fix

- The three large PVT bits (2 to 4) get a local two-inverter buffer in the cell, which drives the switch gate and both pull devices. The gate edge now takes about 0.2 ns.
- The pull devices are scaled with the node capacitance of their bit and drawn at 0.13 um: PVT pull-ups 0.15 to 1.6 um, pull-downs 0.2 to 3.2 um, ACQ 0.15 um (0.2 um pull-down on the MSB).
- The pull-up is the lossy device, because it is on while the switch is open and sees the node's swing. A pull-up of 3.2 um on the MSB settled within 4 ns but cut the start-up margin at ss from 3.14 to 2.89 (op and AC of the bench circuit, standalone). With 1.6 um it settles within 6 ns, and the tail mirror went from 35 to 36 to bring the margin back above 3.
- The pull-downs are off while the switch is open, so their size costs only a little junction capacitance.

Scratch runs at ss (standalone ngspice, error 8 ns after the step against a run started at the new code, in tracking units of about 0.85 MHz): PVT 15 to 16 and back -0.25 and -0.20, ACQ 15 to 16 and back 0.00 and 0.01. The DCO bench now prints this figure at every corner (settle_units).

We also tried to bias the open nodes from an internal supply about 0.5 V below vdd, held by an NMOS follower, to lower the device voltages. The PMOS pull-ups then rectify the node swing into that supply, which drifted by several MHz over 8 ns, and the steps settled no better than 40 tracking units. We dropped it.
