# DCO banks: bias resistors loaded the bank nodes

## Cause

In the first cut the open-switch nodes of the PVT and ACQ banks were held by 52 kohm rppd resistors (100 um long) from a small inverter per bit, and each TRK varactor gate was held at vdd by a 104 kohm rppd behind its series MIM. The kit's rppd model carries its substrate capacitance, about 5 fF at each end of a 100 um bar and about 10 fF for the 200 um bar. On nodes meant to hold 1 to 7 fF this dominated:

- the TRK unit came out at 0.084 MHz instead of about 0.5 MHz, because the 10 fF on each varactor gate divided its swing down to a tenth;
- the small PVT and ACQ bits lost more step to the fixed 5 fF than the large ones, so both banks were super-binary (ACQ bits 0.49, 0.91, 1.93, 4.59 and 11.1 fF a side, the MSB step 13.5 MHz against a mean of 2.6 MHz);
- acq_overlap was 0.93 and track_overlap 0.10 at tt (schematic, first DCO bench run).

## Fix

The rppd bars are gone from the tank side. Each open-switch node now has a 0.15/0.5 um PMOS to vdd and a 0.15/0.5 um NMOS to vss, both gated by the bit, so the node sits at vdd with the switch open and at vss with it closed. Each varactor gate has a 0.15/1 um PMOS to vdd with its gate on vss. These add about 0.3 fF a node. The bank steps are set from the fitted open-switch capacitance of the switch, about 0.45 fF a micron of width.
