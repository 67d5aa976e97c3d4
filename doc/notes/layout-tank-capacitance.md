# DCO layout: top frequency below the specification's limit

## Cause

The first extracted DCO ran at 7.345 GHz at tt with every bank at least capacitance, where the schematic ran at 8.243 GHz. Two things moved it.

- Magic extracts the pair and the bank switches one device a finger. The model gives each separate finger more drain capacitance than the same finger inside an ng device: in a small ngspice comparison at tt, 160 um at 0.9 V came to 75 fF as one ng = 80 device and to 106 to 110 fF as 80 separate 2 um devices with the same junction areas. With only the pair written back as ng devices, the extracted netlist ran at 8.001 GHz at tt.
- The tank wiring came to 78 fF a side against the schematic's 10 fF estimate. 50 fF of it sits in the core, mostly between the pair's drain strips and its tail and source strips.

## Fix

We removed the fixed MIM xcf, stacked two tracking units in each row so the TopMetal1 spines are 36 um shorter, started the spines at the pair and trimmed the drain via pads. In the DCO bench on the extracted layout the top frequency rose to 7.557 GHz at tt, 7.532 GHz at ss and 7.552 GHz at ff. That is still under the limit; the three attempts are recorded with the row. The rest needs a smaller tank capacitance at the top code in the circuit itself.

With the fingers written back as the kit's multi-finger devices the same drawing meets the limit at every corner. That form is described in "DCO layout: Magic's fingers against the kit's multi-finger devices".
