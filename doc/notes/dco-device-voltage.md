# DCO: device voltages above the kit's gate rating

## Cause

The first DCO bench printed the largest voltage between any two terminals of a few devices, 1.86 to 1.91 V, from a tank node to bulk at the top code. Read per device as gate-to-source and gate-to-drain, a scratch run of the first cut at ff and the top code (standalone ngspice, 6 ns) gave 1.17 V on the pair but 1.67 V on the PVT MSB switch and its pull devices. Their gates sit at vss while the open node rides at vdd with about two thirds of the tank swing on it, and ff has the highest vdd (1.26 V). The rating is 1.65 V (SG13G2 Process Specification, Process Control Parameters).

The new bench, which reads every device of the cell over the hold and step runs, then found 1.72 V at tt on the varactor gate holders (xba, xbb) during the TRK step from 0 to 16. The rising varactor diffusion pumps the varactor gate about 0.25 V above its usual swing, and the holder's gate was on vss.

## Fix

- The PVT pull-ups, sized for settling (see the note on bank settling), load the tank most when every bit is open, which lowers the top-code swing. With them the MSB switch saw 1.52 V at tt and 1.56 V at ff (scratch runs at the top code).
- The holders' gates moved from vss to itail (about 0.5 V) and their length from 1 um to 0.5 um to keep their strength. With less gate drive a holder conducts more while the varactor gate is above vdd than while it is below, so the gate now rests 0.1 to 0.15 V below vdd, and the TRK unit rose from 0.865 to 0.982 MHz at tt (DCO bench, before and after the change).

We also tried holding the open bank nodes at about 0.5 V below vdd from an NMOS follower. That lowered every bank voltage by the same amount, but the pull-ups rectified the node swing into the follower's output, which drifted and spoiled the settling (see the note on bank settling).
