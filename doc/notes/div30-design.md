# div30

## Design

div30 divides the 3.75 GHz clock by 30 and realigns itself to FREF on a half-period grid. The counter runs on I or on Ib, as the retime block's select asks, and is flushed into a known state while it is armed. The flush is released by the realigning FREF edge, retimed on the same phase that clocks the counter, so the first FDIV edge lands a fixed number of half periods after the first Q or Qb edge that follows FREF.

| Port | Direction | Use |
|---|---|---|
| ck, ckb | in | I and Ib, CMOS from one c2c |
| arm | in | from the logic, slow |
| fref_r | in | FREF retimed by the retime block, rises on the first Q or Qb edge after FREF |
| sel | in | from the retime block, high when Qb caught FREF first |
| fdiv | out | 125 MHz to the TDC, high for 15 cycles and low for 15 |

## Counter

The count is split so that no path at the clock rate holds more than a flop and one gate:

- t, one TSPC stage on ckc, toggles on every edge (t = nor(t, hold)). Buffered, it is the half-rate clock of the rest of the counter, so each of those paths has two clock periods. t never stays high over an edge, so its output has no TSPC dip.
- A divide-by-three (c0 = nor(c0, c1), c1 = c0) and a divide-by-five (a0 = nor(a1, a2), a1 = a0, a2 = a1) in TSPC stages run together on the rising edges of t, so the pair repeats every 15 steps (30 ckc cycles).
- h, a static flop on t, is set at one state of the pair and reset eight steps later, so it is high for 16 ckc cycles.
- fi takes h on the falling edge of t and fj takes fi on the next rising edge. fdiv is fi and fj, high for exactly 15 cycles, and it rises with fj.

Every part corrects itself. The divide-by-three and divide-by-five leave their illegal states within two steps, t has no illegal state, and h is set or reset once in every 15 steps. A bit-level copy of the logic in omelock.realign checks all 2048 states of its eleven flops (tests/test_realign.py): each joins the legal 30-state cycle within one FDIV period, and a flush of five cycles or more, from any state, gives the first FDIV rising edge exactly 20 cycles after its release.

## Realignment

| Step | Event |
|---|---|
| 1 | The logic raises arm after a FREF rising edge. |
| 2 | en is set on the next falling edge of trig (FREF falling, retimed), and the flush starts. flush2, the flush one cycle later, holds the counter at 000/00 and h high, so fdiv rises once and stays high. |
| 3 | The select latch follows sel during the flush, and the clock mux puts the counter on the phase that sel names. |
| 4 | The realigning FREF edge reaches the synchroniser of that phase as fref_r. Five edges later the mux output tm rises, the flush flop releases the flush on the next edge, and done is set from trig and holds the flush off. |
| 5 | t is held low for the one cycle between flush and flush2 toggle, so it rises two cycles after the release whatever its phase was. fdiv falls 5 cycles after the release and rises 20 cycles after it, next to the following FREF edge. |
| 6 | en and done clear over the next two FREF cycles once arm is low. |

The two synchronisers sample fref_r on Ib and on I, each with five static flops. The one on Ib serves when Q caught FREF first, and the counter then runs on Ib, because fref_r arrives near the middle of an Ib period in that case. trig cannot glitch when sel changes, because sel changes only just after fref_r rises while both synchronisers still hold it low. The clock mux switches only during a flush, and the flush lasts at least five cycles after the switch, which the bit-level check shows is enough from any state.

Because t is held low over the edge where flush2 falls, the counter takes no clock edge while flush2 changes at the release.

The release path (synchronisers, flush and flush2) is built of static flops. This is attempt 5 of the realignment attempts record. The TSPC release path of attempt 9 met the div30 bench at tt and ff but realigned half a FREF period off in the loop bench, as its own note records, so the cell went back to this design.

## Power-down

In power-down the c2c parks ck and ckb both low. ckc then stops, a stopped TSPC stage leaves a node floating, and the static flops rest with both latches half open, so div30 draws about 0.1 mA that follows the simulator's node shunt (design review case RV6-3). The note on div30's power-down current gives the causes, and the power-down current attempts record a park that is not in the product.

## Results

Schematic, `signoff sim signoff/omelock.toml div30 --corner CORNER`. The note on the div30 bench describes the runs and gives the table of figures. At tt the worst residual over a continuous phase is 90.1 ps, every period holds 30 cycles and fdiv is high for 50.2 % of it. At ff the count and the duty are met, but the realigned edge comes 550 to 706 ps early. div30 draws 1.19 mA at tt and the retime block 0.17 mA (1.42 and 0.20 mW).

From the forced illegal state the divider reaches a legal 30-cycle period after 46 and 45 ckc edges at tt and ff, where the bit-level copy gives 45.

In power-down the whole IP draws 103.2, 112.9 and 151.0 uA at tt, ss and ff (power-down bench), nearly all of it in div30.

## Open problems

- A release on four half-rate phases (attempts 10 to 14 of the realignment attempts record) realigns at every corner in the div30 bench, but it is not in the product, because its phase ring has no parked state in power-down and its select logic can name no sample.
- The design does not work at ss. The bench stops at the first realignment of its first run, where no FDIV edge follows within a FREF period. The attempts record for the realignment at ss lists the nine designs tried.
- At ff the realigned edge comes 550 to 706 ps early, against the specification's 133.3 ps.
- At ss the TSPC counter outputs settle near 0.9 V when high. From the forced illegal state the divider needed 49 edges against the bit-level bound of 46, seen in the log only, since the bench stops at ss before printing.
- The power-down current is not a circuit figure (RV6-3).
- The crossings have not been run with this design.
