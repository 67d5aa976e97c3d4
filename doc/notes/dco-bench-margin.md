# DCO bench: start-up margin without a device probe

## Cause

The first bench took the pair's gm from the operating point of one named device (`@n.xdut.xm1.nsg13_lv_nmos[gm]`) and the tank's conductance from the differential admittance at resonance, with that device's -gm/2 taken back out. The extracted DCO is flat and its devices are renumbered, and the pair is one device per finger, so the probe has nothing to read there and the bench could not run on the drawn DCO.

## What does not work

The differential admittance near DC reads the pair through port voltages alone, but it gives gm - gds of the pair, because every device of a cross-coupled pair has its gate on one tank node and its drain on the other. Charging gds to the pair instead of the tank gave a margin of 3.99 at tt where the operating point gave 3.29 (schematic with the estimated wire loads), since gds/2 is about a quarter of the tank's conductance. That would have eased the row, so we did not use it.

## Fix

Three AC runs at 1 kHz separate gm, gds and gmb with node voltages only:

- a differential current between outp and outn;
- a common-mode current into both;
- a current into the tail mirror's input (itail).

Near DC only the pair and the coil conduct at the tank nodes. A copy of the coil, driven at one end and apart from the tank, gives the coil's share of the current, and the tail node is probed as `v(xdut.tail)`, which the extraction keeps. The post script solves the six node equations for the three conductances and fails when they do not fit one pair. The margin is then gm/2 over the tank's conductance, as before.

On the schematic at tt the two methods agree to the printed digits:

| Schematic at tt | Operating-point gm | Port-only gm |
|---|---|---|
| With the estimated wire loads cwp and cwn (before 2ef9bfb) | 3.2877 | 3.2877 |
| Without them (2ef9bfb) | 3.3066 | 3.3066 |

The operating-point margins come from the bench as it stood and from the same operating point and AC sweep run by hand. The port-only margins come from the new bench's runs on the same netlists. Both methods gave gm = 21.155 mS, gds = 1.513 mS and gmb = 1.864 mS for one device of the pair.
