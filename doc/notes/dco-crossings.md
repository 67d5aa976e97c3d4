# DCO at the crossings of the corners

## What was run

Outside CI we ran the DCO bench's circuit at crossings of process, supply and temperature that the specification's ranges allow, with standalone ngspice on the schematic as committed with the bank settling and device voltage fixes. Two checks were made at each point: the start-up margin at mid code (operating point and AC sweep, as in the bench) and the largest gate-to-source or gate-to-drain voltage of any DCO device in a 5 ns run at the top code (31, 31, 16) from the 7 mA kick. No step or sweep runs were made at these points.

| Process, supply, temperature | Id of one pair device (mA) | startup_margin | vgs_max_v (device) |
|---|---|---|---|
| ss, 1.14 V, -40 C | 1.10 | 2.83 | not run |
| ss, 1.26 V, -40 C | 1.24 | 2.98 | not run |
| tt, 1.2 V, -40 C | 1.43 | 3.12 | not run |
| ff, 1.14 V, -40 C | 1.66 | 3.43 | 1.425 (xspvt4) |
| tt, 1.2 V, 125 C | 2.45 | 3.34 | 1.602 (xspvt4) |
| ff, 1.14 V, 125 C | 2.81 | 3.62 | 1.542 (xspvt4) |
| ss, 1.26 V, 125 C | 2.16 | 3.18 | 1.656 (xspvt4) |
| ff, 1.26 V, 125 C | 3.04 | 3.71 | 1.695 (xsacq3) |

## Cause

The tail mirror copies the bias block's beta-multiplier current, which rises steeply with temperature: the pair's current nearly triples from ss at -40 C to ff at 125 C. At the cold end the pair has too little gm for a margin of 3 at ss. At the hot end with the highest supply the top-code swing lifts the open bank nodes to 1.66 to 1.70 V above their switch gates, over the 1.65 V rating, which the specification states at 125 C. The CI corners (ss hot at low supply, ff cold at high supply) sit between these, so the DCO bench meets both rows there.

## Fix

Not made. The fix we expect to work is a tail current with a flatter temperature slope, for example a share of iout0 from a VGS over R reference in the bias block, so that the DCO's current falls by about 15 % at 125 C and rises by about 6 % at -40 C against the present design. iout1 to iout3 feed div2 and the c2c buffers and would stay as they are.
