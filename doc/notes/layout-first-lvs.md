# DCO layout: first LVS runs

## Cause

Two drawing mistakes showed up as mismatches once DRC was clean.

- The tail node was drawn as two halves. The tail bars of the cross-coupled pair stopped 5 um short of the axis on each side, so the left and right tail devices sat on different nets, and the match found one more NMOS in the layout than in the schematic.
- Each side of the pair was drawn as two 20-finger parts, 80 um in all, where xm1 and xm2 are 160 um (80 fingers of 2 um).

## Fix

The tail bars run across the axis, and each side of the pair is four 20-finger parts in two blocks of facing rows. The cross-coupling lines and the drain stacks are drawn once per block. The match then passed.
