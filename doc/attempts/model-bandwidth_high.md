# bandwidth_high: quantised loop in lock

The row asks for at most 2.5 MHz after gain normalisation. Every figure here is from the model, with the parameters of the corner fitted to that corner's transistor block runs by the model bench, G from the sequencer's normalisation in the slowest cold start, a 1 ps tone on FREF and every noise source, at four positions between tracking codes.

| Attempt | What was run | tt | ss | ff |
|---|---|---|---|---|
| 1 | loop as built, first tt run (G 7.29) | 7.90 to 8.38 MHz, at most 1.16 dB | | |
| 2 | loop as built, make model run (G 6.27, 8.84, 4.67) | 5.90 to 6.54 MHz, at most 0.85 dB | 5.16 to 6.02 MHz, at most 0.99 dB | 5.33 to 5.94 MHz, at most 0.60 dB |
| 3 | as 2, with the TDC input dithered over one step in eight permuted sub-steps (a script outside the project; not built) | 1.57 to 1.81 MHz, at most 1.38 dB | 1.59 to 1.87 MHz, at most 1.25 dB | 1.51 to 1.84 MHz, at most 1.74 dB |

The linear loop at the same gains gives 1.81, 1.74 and 1.69 MHz. Attempt 3 shows that the planned TDC reference dither brings the bandwidth into the row at every corner, so the row is not out of reach, but at ff its peaking reaches 1.74 dB against 1.5 and its bandwidth comes within 0.01 MHz of the lower limit, so the dither's depth or the narrow gear's coefficients need a look there once the dither is built.
