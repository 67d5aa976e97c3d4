# model_agreement

| Attempt | What changed | Run | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | Replay from the first tracked error with the bit-true logic, a staircase TDC with the measured step and this run's offset, and the DCO at the frequency measured from the I clock at the stored codes with the fitted tracking gain | `signoff sim signoff/omelock.toml loop --corner tt` (commit 0e8e684) and `--corner ss` (commit 88d0e74), transistors and model | 0.62 % | 37.1 % | no value (div30 did not realign in the loop deck) |
| 2 | The same replay on the extracted DCO core, with G from the unit at TRK 8 and the central TDC step, and a phase step of two TDC steps | `make loop CORNER=tt` after `make layout`, transistors (DCO extracted) and model | 24.2 % | not run | not run |

At ss the FDIV edge's delay after its launching I clock edge wanders by up to 9 ps from period to period, which the replay does not carry (see the design note on FDIV edge wander at ss).

In attempt 2 the run's edge came back from the step more slowly than the replay's. The extracted DCO's tracking bank overshoots after a code change (the model bench fits a settling ratio of 8.2 with a time constant of 1.18 ns at tt), and TRK ran down to 2, where the fitted unit differs from the one at TRK 8. The replay carries neither. Neither was checked against the run.
