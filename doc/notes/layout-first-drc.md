# DCO layout: first DRC run

The first complete drawing gave eleven kinds of rule errors in the kit's deck. Most came from three causes.

## Cause

- The smallest MIMs (tracking units and ACQ bit 0) were 1.14 um square, which is 1.2996 um2 and under the kit's least MIM area of 1.30 um2 (MIM.f), although the PCell accepts 1.14 um.
- Where an NMOS row and a PMOS row face each other with their gates, both poly contact bars sat in the 1.14 um gap, 0.14 um apart (Gat.b needs 0.18 um). The Metal2 track between them also came within 0.20 um of the small devices' drain bars.
- Via cuts were drawn from centres that were not on the 5 nm grid, so some cuts came out 0.195 um wide (V1.a), and two via stacks on the same node strap overlapped and merged their cuts (V2.a, V2.b).

## Fix

- The smallest MIMs are 1.145 um square in the schematic and the layout, 0.9 % more capacitance.
- Facing rows are 1.20 um apart, and the shared gate track keeps 0.25 um from both rows.
- Cuts are placed from snapped centres, and a bar that lands within 0.8 um of an existing stack on a strap joins that stack on its own metal instead of adding a second one.

The kit's deck then reported no errors.
