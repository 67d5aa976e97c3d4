# DCO: ACQ transitions of over twice the in-lock threshold

## Cause

In lock the sequencer steps ACQ by one when J reaches 6 tracking units and takes one mean ACQ step (ACQ_UNITS) out of J. It steps back across the same transition only once J nears the opposite rail. A transition wider than twice the threshold leaves J past the opposite threshold after the step, so ACQ steps back, and so on. The drawn bank had a 15 to 16 transition of 11.1 units at ss (DCO bench on the extracted core, before the change), against a mean step of 6.0.

We read the bit weights from the five transitions that bound a binary bank (15 to 16, 23 to 24, 27 to 28, 29 to 30 and 30 to 31), each the weight of its bit less the sum of the bits below it:

| Corner | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | widest transition |
|---|---|---|---|---|---|---|
| tt | 6.16 | 10.40 | 22.83 | 47.91 | 94.64 | 8.52 (23 to 24) |
| ss | 6.44 | 10.64 | 23.66 | 50.47 | 102.32 | 11.11 (15 to 16) |
| ff | 5.61 | 9.20 | 20.86 | 43.98 | 85.51 | 8.31 (23 to 24) |

Weights are in tracking units of the same run (extracted DCO, DCO bench, before the change). Bit 1 was 9 % short of twice bit 0 at every corner, because bit 0 is the least MIM the kit allows, trimmed by the open capacitance of an oversized switch. Bits 3 and 4 stood above binary, and more so at ss, where the MSB is 12 % heavier than the bits below it against 7 to 8 % at tt and ff.

## Fix

Bit 0 stays. Bits 1 to 4 are scaled, MIM area and switch width together, by 1.10, 0.98, 0.96 and 0.955 of their old weight. Bit 1 then sits at twice bit 0, and the upper bits sit a few per cent under binary, so that the corner spread of the MSB's excess lands between 3 and 8.3 units instead of 5.9 to 11.1. The bank spans 4 % less, and acq_overlap stays above 1.4.

The factors were chosen on the table above with a linear model of each transition and then drawn (layout/dco.py), extracted and run:

| Corner | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | widest transition | acq_overlap |
|---|---|---|---|---|---|---|---|
| ss | 6.48 | 11.86 | 23.41 | 47.68 | 97.74 | 8.31 (15 to 16) | 1.42 |
| ff | 5.60 | 10.31 | 20.56 | 42.21 | 81.67 | 5.74 (23 to 24) | 1.53 |

These are `signoff sim signoff/omelock.toml dco` runs on the merged extracted core with the final bias (xm45 at 12.6 um). At tt the same drawing with xm45 at 14 um gave a widest transition of 6.15 units (30 to 31). The DCO bench prints the widest transition in tracking units (acq_step_max_units), and the own row acq_transition holds it to 10 at every corner.

The same bank was not segmented. A thermometer decode of the two upper bits inside the cell would bring the MSB's excess down to that of bit 3, but it adds gates to the drawn core, and the resized binary bank already keeps every transition 1.7 units or more under the bound.
