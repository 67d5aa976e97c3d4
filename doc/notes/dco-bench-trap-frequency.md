# DCO bench: trapezoidal integration reads the DCO low

## Cause

Every transient of the DCO bench runs trap with a 2.5 ps step ceiling, and the ceiling sets every step. For an LC tank the trapezoidal rule keeps the amplitude but shortens the phase advance of each step, so the simulated frequency is low by about (2 pi f h)^2 / 12 for a step h. At 7.4 GHz that is 0.11 %, about 8 MHz or eight tracking units.

We checked it on the schematic at tt (with the estimated wire loads) with the hold run at PVT 15, ACQ 16, TRK 8, read from 2.0 to 2.9 ns:

| Step ceiling | Frequency |
|---|---|
| 1.25 ps | 7405.12 MHz |
| 2.5 ps | 7398.59 MHz |
| 2.7 ps | 7397.12 MHz |

The difference between 1.25 and 2.5 ps is 6.5 MHz, which is three quarters of the error at 2.5 ps if the error grows with h squared. That puts the converged frequency near 7407 MHz, 8.7 MHz above the bench's figure.

## Consequence

- The bank steps, the tracking unit and the settling error are differences or ratios of frequencies read at the same step, and move by about 0.1 % of themselves. The ranges and overlaps keep their meaning.
- The absolute frequencies (fmin_ghz, fmax_ghz, f_mid_ghz and the code table the model fits) read about 0.1 % low. The loop bench runs the same ceiling, so the model and the transistor loop agree with each other, but silicon would run some 8 MHz above the code table. The acquisition bank's span of about 90 MHz covers that.

## Fix

None in the bench. A finer ceiling doubles the cost, and a coarser one stops the tracking varactors' NQS model. Any bench that changes the step ceiling changes the absolute frequencies by this much, so runs compared with each other must share it.
