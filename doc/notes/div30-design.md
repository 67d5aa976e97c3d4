# div30

## Design

The divider is a ring of fifteen inverting flops clocked by ck, the 3.75 GHz I clock from a c2c. Fifteen inversions around the ring make a twisted ring, so every node toggles once in 15 cycles and fdiv is high for exactly 15 cycles and low for 15. There is no logic between the stages, and all fifteen are nine-transistor TSPC flops. fdiv comes from a static master-slave flop outside the ring that retimes q14, because a TSPC output dips in every cycle that it stays high. It samples q14 in the low phase, when the TSPC output is steady, and has its own clock inverter.

The ring has 30 legal states out of 2^15. It is not self-correcting, so fdiv is undefined until the first preset, which loads every stage.

| Port | Direction | Use |
|---|---|---|
| ck | in | I clock, CMOS from a c2c out |
| arm | in | from the logic, slow; one preset for each rising edge of arm |
| fref_r | in | FREF retimed on Qb by the retime flop |
| fdiv | out | 125 MHz to the TDC, 50 % duty |

## Preset

Each counter stage has its preset folded into its first stage: a NOR with load for a stage preset low and a NAND with loadb for a stage preset high. The preset state is q0..q14 = 010101010010101. It was set from the first edge in the tt testbench, which lands two cycles later than a bit-level model of the ring predicts (the note on the preset state has the runs). The output flop is not preset, since fdiv is not used before its first rising edge.

The synchroniser runs on the rising edge of ck. Three static flops (b, c, d) with 1 um transmission gates sample fref_r in turn, and a NAND3 of b, not d and armed starts a two-cycle pulse. A TSPC flop turns it into load, and a skewed inverter makes loadb. The counter takes the preset on the ck rising edges inside load. Only the last one matters, and it has a whole cycle of setup.

The arm control is slow and built from kit cells. en is set on the first FREF falling edge (as seen on b) after arm rises, done on the next one, and both are cleared while arm is low. armed = en and not done, so it spans exactly one FREF rising edge.

## Realignment timing

The path from FREF to the first fdiv edge holds only the retime flop, the synchroniser pipeline and the clock-to-output of the output flop, all clocked by the divider's own clocks.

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

The first fdiv edge is tied to the ck grid, so its offset from FREF is a sawtooth of one ck period (TV = 266.7 ps) over the phase between ck and FREF. With psi the time from a FREF rising edge to the next ck rising edge, the offset is psi + a below the jump and psi + a - TV above it. The preset state and the sampling moment of the retime flop set a and the jump.

## Results

Schematic, `signoff sim signoff/omelock.toml div30 --corner CORNER`. The testbench drives div2 from a 7.5 GHz tank-like source, one c2c on I for div30 and one c2c on Q whose outb clocks the retime flop, both fed from the bias cell. The FREF source is delayed in six steps of 44.4 ps over one ck period with alterparam in one ngspice run, so div2 starts alike in every run. arm rises before the first FREF falling edge, and FREF rises near 5 ns (realignment) and 13 ns (first fdiv edge). fdiv carries 10 fF and a kit inverter for the TDC input.

Current design (TSPC flop 14, output flop, preset state 010101010010101, four-inverter retime clock delay):

| Corner | first_edge_ps | first_edge_min_ps | first_edge_max_ps | count_ok | duty_pct | current_ua | CPU |
|---|---|---|---|---|---|---|---|
| tt | 113.6 | -113.6 | 106.8 | 1 | 50.64 | 551 | about 15 min wall, CPU not read |
| ss | no figure: fewer than one FDIV period after the first edge | | | | | | |
| ff | 115.35 | -115.35 | 106.6 | 1 | 57.41 | 612 | |

The ss and ff rows come from one later run of the same command at both corners. At ss the divider gives no full FDIV period after the realignment, so the rows realign_first_edge and realign_count fail there and stand in the pending list. At ff the count holds, but the duty is 57 %, which points to a ring state outside the 30 legal ones after the preset. In the earlier stopped ff run, the phases sat at psi = 55 and 12 ps, both on offset = psi + 51.3 ps, and fref_r rose 46 ps after a ck rising edge.

Previous design (static flop 14 inside the ring, six-inverter retime clock delay):

| Corner | first_edge_ps | first_edge_min_ps | first_edge_max_ps | count_ok | duty_pct | current_ua | CPU |
|---|---|---|---|---|---|---|---|
| tt | 122.0 | -98.1 | 122.0 | 1 | 49.93 | 475 | 922 s |
| ss | no figure | | | 0 (phase 0) | | | run stopped after phase 0 |
| ff | not run | | | | | | |

In the previous design at ss, phase 0 gave fdiv runs of 11, 10, 18 and 15 ck cycles, so the post script found less than one FDIV period after the first edge. We stopped the run there, since the fault was in the ring and not in the phase. The note on the ring miscounting at ss has the cause.

The six phases of the previous design at tt, with psi the time from the realigning FREF edge to the next ck rising edge:

| psi (ps) | 41 | 88 | 132 | 175 | 217 | 261 |
|---|---|---|---|---|---|---|
| offset (ps) | -98.1 | -51.2 | -6.9 | 36.0 | 77.8 | 122.0 |

Every phase lay on one branch, offset = psi - 139.3 ps. fref_r rose 234 to 238 ps after the Qb edge that sampled FREF, 157 to 161 ps after one ck rising edge and 105 to 110 ps before the next.

The six phases of the current design at tt:

| psi (ps) | 36 | 82 | 131 | 175 | 219 | 259 |
|---|---|---|---|---|---|---|
| offset (ps) | 106.8 | -113.6 | -64.6 | -20.4 | 23.2 | 63.8 |

The phases lie on offset = psi - 195.5 ps from psi = 82 ps up and on offset = psi + 71.2 ps at psi = 36 ps, so the jump lies between them. In the phase at psi = 82 ps fref_r came 189 ps after its Qb edge instead of 166 ps, which puts FREF near the sampling moment and the jump just below 82 ps. Over a continuous phase the residual then runs from about -120 to about +150 ps. It is centred with the jump at psi = 62 ps, which needs about 15 ps more retime clock delay. fref_r rose 88 ps after a ck rising edge and 178 ps before the next (111 and 156 ps in the phase near the jump). The supply current of div30 rose from 475 to 551 uA with the faster synchroniser clock, flop 14 and the output flop.

## Open problems

- At ff fdiv is high for 57.41 % of the period in both phases that ran, while every period still holds 30 ck cycles. That points to an illegal ring state with more than one break after the preset. The cause has not been looked at, and the ff row must be run in full after it is fixed.
- At ss the load flop dips in the second cycle of its two-cycle pulse and the dip crosses mid-rail, so the preset is not taken cleanly (the note on the preset synchroniser at ss). The ss row must be run again after the load flop gets a static output.
- fref_r sits close to a ck rising edge at ss (the note on fref_r near a ck edge at ss). With the four-inverter delay and the faster output stage it rises about 88 ps after a ck rising edge at tt, about 70 ps earlier than before, which helps, but ss has not been run with it.
- At tt the residual sits about 15 ps late, so the continuous worst is near 150 ps although the six sampled phases give 113.6 ps. About 15 ps more retime clock delay would centre it.
- The sawtooth jump is only known to within the 44.4 ps phase step. Over a continuous phase the worst offset can exceed the sampled worst by up to that step, and the specification's limit equals half the sawtooth, so only an exactly centred residual meets it for every phase.

## Testbench run time

The run was not shortened. At ss the c2c clocks settle only about 2 ns after the start (phase 0 of the first ss run), and the divider is armed from the first fref_r falling edge after that, so the realigning FREF edge cannot move much earlier than 5 ns. One whole FDIV period after the first edge is needed for count_ok and duty_pct, which sets the end at 21.6 ns. Fewer phases would widen the step that bounds the jump, which already decides whether the limit is met.
