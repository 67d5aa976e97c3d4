# bandwidth_high: quantised loop in lock

The row asks for at most 2.5 MHz after gain normalisation. Every figure here is from the model bench at tt, with the parameters fitted to that run's transistor block runs and G = 7.289 from the sequencer's normalisation.

| Attempt | What was run | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|
| 1 | loop as built: bit-true filter with the carried residue, TDC word from the measured thresholds | 7.90 to 8.38 | 0.64 to 1.16 |
| 2 | the same with the TDC input dithered over one step in eight permuted sub-steps (model only, not built) | 1.61 to 1.86 | 0.77 to 1.01 |

Attempt 2 shows the row is within reach once the TDC reference dither is built in the TDC and the logic, so the row is not out of reach. The linear figure at the same gain is 1.83 MHz and 1.18 dB.
