# div30

## Design

The divider is a ring of fifteen inverting flops clocked by ck, the 3.75 GHz I clock from a c2c. Fifteen inversions around the ring make a twisted ring, so every node toggles once in 15 cycles and fdiv is high for exactly 15 cycles and low for 15. There is no logic between the stages. Flops 0 to 13 are nine-transistor TSPC flops. Flop 14 drives fdiv and is a static master-slave flop, because a TSPC output dips in every cycle that it stays high.

The ring has 30 legal states out of 2^15. It is not self-correcting, so fdiv is undefined until the first preset, which loads every stage.

| Port | Direction | Use |
|---|---|---|
| ck | in | I clock, CMOS from a c2c out |
| arm | in | from the logic, slow; one preset for each rising edge of arm |
| fref_r | in | FREF retimed on Qb by the retime flop |
| fdiv | out | 125 MHz to the TDC, 50 % duty |

## Preset

Each counter stage has its preset folded into its first stage: a NOR with load for a stage preset low and a NAND with loadb for a stage preset high. Flop 14 has a NAND2 in front of its master. The preset state is q0..q14 = 010101101010101, and fdiv rises 24 ck cycles after the last preset edge.

The synchroniser runs on the rising edge of ck. Three static flops (b, c, d) sample fref_r in turn, and a NAND3 of b, not d and armed starts a two-cycle pulse. A TSPC flop turns it into load, and a skewed inverter makes loadb. The counter takes the preset on the ck rising edges inside load. Only the last one matters, and it has a whole cycle of setup.

The arm control is slow and built from kit cells. en is set on the first FREF falling edge (as seen on b) after arm rises, done on the next one, and both are cleared while arm is low. armed = en and not done, so it spans exactly one FREF rising edge.

## Realignment timing

The path from FREF to the first fdiv edge holds only the retime flop, the synchroniser pipeline and the clock-to-output of flop 14, all clocked by the divider's own clocks.

| Step | Event |
|---|---|
| 1 | The logic raises arm (for example on FREF rising edge k). |
| 2 | en is set about 1 ns after the next FREF falling edge. |
| 3 | The retime flop samples FREF rising edge k+1 on a Qb rising edge and raises fref_r. |
| 4 | b samples fref_r on the first ck rising edge after it. |
| 5 | load is high for two cycles, and the counter takes the preset. |
| 6 | fdiv rises next to FREF rising edge k+2. |
| 7 | done is set after the FREF falling edge that follows k+1, and arm may fall from FREF rising edge k+2 on. |

Arm must stay high until the FREF falling edge after the realigning edge, since arm low clears en and done at once. A new realignment needs arm to go low and high again.

The first fdiv edge is tied to the ck grid, so its offset from FREF is a sawtooth of one ck period (TV = 266.7 ps) over the phase between ck and FREF. With psi the time from a FREF rising edge to the next ck rising edge, the offset is psi + a below the jump and psi + a - TV above it. The preset count (24 cycles) and the sampling moment of the retime flop set a and the jump.

## Results

Schematic, `signoff sim signoff/omelock.toml div30 --corner CORNER`. The testbench drives div2 from a 7.5 GHz tank-like source, one c2c on I for div30 and one c2c on Q whose outb clocks the retime flop, both fed from the bias cell. The FREF source is delayed in six steps of 44.4 ps over one ck period with alterparam in one ngspice run, so div2 starts alike in every run. arm rises before the first FREF falling edge, and FREF rises near 5 ns (realignment) and 13 ns (first fdiv edge). fdiv carries 10 fF and a kit inverter for the TDC input.

| Corner | first_edge_ps | first_edge_min_ps | first_edge_max_ps | count_ok | duty_pct | current_ua | CPU |
|---|---|---|---|---|---|---|---|
