# div30: ring miscounts at ss

## Cause

The first ss run of the div30 testbench (schematic, phase 0 of the sweep, stopped after that phase) gave fdiv runs of 11, 10, 18 and 15 ck cycles instead of 15 and 15. A standalone deck with div30 alone, its ck from an ideal 3.75 GHz pulse behind 100 ohm, showed the same at ss. Every TSPC stage passed its data on time, and the fault was on the path from flop 14 to flop 0.

Flop 14 was a static master-slave flop behind a NAND2 preset. At ss its master node settled only at the end of the low phase, because a 0.5 um transmission gate drove the 3 um master inverter while the shared ckb trailed ck by about 40 ps. The slave then pushed os into the 6 um output inverter through a gate that passes a high weakly, so fdiv fell 229 ps after the ck edge. Flop 0 has three PMOS in series in its first stage and did not charge x0 before the next rising edge, so the ring kept a bit for an extra cycle.

## Fix

Flop 14 is now a TSPC stage with a preset high like flops 1 to 13, and it feeds flop 0 directly. fdiv comes from a static flop outside the ring, which samples q14 during the low phase when the TSPC output is steady, and has its own clock inverter. The extra cycle of the output flop is taken out of the preset state, which moves one step on (q0..q14 = 010101001010101, flop 6 is now preset low). With that cut the standalone deck at ss gave 15 cycles in every run of every stage after the preset.
