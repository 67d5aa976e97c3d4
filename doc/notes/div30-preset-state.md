# div30: first edge two cycles late with the output flop

## Cause

With flop 14 moved into the ring as a TSPC stage and fdiv taken from the output flop, we first moved the preset state one step on (q0..q14 = 010101001010101), which by a bit-level model of the ring puts fdiv 24 cycles after the last preset edge. Phase 0 of the tt testbench run (schematic) then gave an offset of +424.3 ps at psi = 86.3 ps, where the previous design gave -51.2 ps at psi = 88 ps. That is two ck cycles late, less 56 ps of shorter clock-to-output in the output flop. We have not found which edge of the load pulse the two cycles come from.

## Fix

The preset state moved two more steps on, to q0..q14 = 010101010010101 (flop 7 is now preset high and flop 8 preset low). Phase 0 of the next tt run gave -113.6 ps at psi = 81.9 ps, on the branch offset = psi - 195.5 ps. The 56 ps of shorter output delay is taken up in the retime flop, whose clock delay went from six to four inverters.
