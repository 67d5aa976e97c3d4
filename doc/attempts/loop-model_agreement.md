# model_agreement

| Attempt | What changed | Run | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | Replay from the first tracked error with the bit-true logic, a staircase TDC with the measured step and this run's offset, and the DCO at the frequency measured from the I clock at the stored codes with the fitted tracking gain | `signoff sim signoff/omelock.toml loop --corner tt` (commit 0e8e684) and `--corner ss` (commit 88d0e74), transistors and model | 0.62 % | 37.1 % | no value (div30 did not realign in the loop deck) |

At ss the FDIV edge's delay after its launching I clock edge wanders by up to 9 ps from period to period, which the replay does not carry (see the design note on FDIV edge wander at ss).
