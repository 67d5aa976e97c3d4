# model_agreement

| Attempt | What changed | Run | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | Replay from the first tracked error with the bit-true logic, a staircase TDC with the measured step and this run's offset, and the DCO at the frequency measured from the I clock at the stored codes with the fitted tracking gain | `signoff sim signoff/omelock.toml loop --corner tt` (commit 0e8e684) and `--corner ss` (commit 88d0e74), transistors and model | 0.62 % | 37.1 % | no value (div30 did not realign in the loop deck) |
| 2 | The same replay on the extracted DCO core, with G from the unit at TRK 8 and the central TDC step, and a phase step of two TDC steps | `make loop CORNER=tt` after `make layout`, transistors (DCO extracted) and model | 24.2 % | not run | not run |

At ss the FDIV edge's delay after its launching I clock edge wanders by up to 9 ps from period to period, which the replay does not carry (see the design note on FDIV edge wander at ss).

In attempt 2 the run's edge came back from the step more slowly than the replay's. The extracted DCO's tracking bank overshoots after a code change (the model bench fits a settling ratio of 8.2 with a time constant of 1.18 ns at tt), and TRK ran down to 2, where the fitted unit differs from the one at TRK 8. The replay carries neither. Neither was checked against the run.

## With div30 attempt 16

The loop bench on the tree of div30's realignment attempt 16 (`signoff sim signoff/omelock.toml loop --corner CORNER`, extracted DCO, runs before CI) gave 3.95 % at tt, 1.57 % at ss and 20.41 % at ff, against 3.23, 2.32 and 13.72 % in CI6 with attempt 5. This is not a new attempt at the row: the replay is unchanged. At ff the replay matched the first two tracked cycles to 0.01 ps. TRK then stepped from 8 to 3, the I clock's period dipped to 265.96 ps for one cycle against 266.69 ps before the step, and that FDIV period came out 7998.2 ps against 8002.4 ps for the next one. The pin error fell 4.9 ps below the replay's and returned to it over five cycles. The row is listed with this figure.

## With div30 attempt 17

In the clean-clone CI run of e2b117f (CI11), with div30's realignment attempt 17 and the loop bench's arming edge at 7 ns, the loop bench gave 1.90 % at tt, 1.52 % at ss and 15.10 % at ff (extracted DCO), so the row is met at every corner. Nothing was changed for this row: the arming edge moved the realigning FREF edge from 12 to 15 ns, and with it the phase of the DCO's tracking bank at the phase step. Whether the ff transient that gave 20.41 % in CI8 is gone or only smaller at this phase was not read.
