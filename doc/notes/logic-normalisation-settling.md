# Gain normalisation read short of the true gain

With the ramp of the plan (0.18 step a cycle, 80 cycles of settling, 32 of averaging) and G starting from the GAIN reset value of 16.0, the cold start measured G = 7.04 to 7.29 on the nominal parameters, 7 to 10 % under the 7.84 units a step that the plant's tracking unit and TDC step give (model, omelock.sequence.cold_start at 8 phases).

## Cause

The integrator had not settled. In the wide gear the loop is overdamped, and its slow pole lies near rho/alpha a cycle once the loop gain is high. With G twice the true value the time constant is about 31 cycles, so after 80 cycles I is still about 7 % short, and the reading taken in the second ramp adds its own shortfall to the first one's. Even at the right G the time constant is about 25 cycles, which leaves 4 to 5 %.

## Fix

- The cold start loads G from START_GAIN (8.0, the design value at tt) instead of the GAIN register, so the loop gain during normalisation stays within about 0.6 to 1.7 of nominal over the corners.
- The ramps run at 0.14 step a cycle with 112 cycles of settling, and the park moves to 12 steps, so the edge still travels about 20 steps and stays inside the TDC's range.

On the nominal parameters and on two copies scaled by hand to the slow and fast TDC steps (9.85 and 5.33 ps, with the tracking unit at 0.8 and 1.15 times and the tank at 1.04 and 0.96 times), the measured G then lands within -3.3 to +0.9 % on average over 6 phases, with a spread of 1 to 3 %, and the cold start takes about 70 cycles longer (model). The model bench repeats this with the fitted parameters at each corner.

The reading still depends on how far START_GAIN is from the true gain. With the tracking unit scaled to 0.35 times the nominal (true G about 22, a loop gain of 0.36 of nominal during the ramps), the loop rings and G came out 9 to 12 % high in 3 runs. That is outside the corners we expect, but a corner file whose G lies beyond about 5 to 14 units a step must be checked against this.

Noise sets a second limit. With TDC noise of 2 ps rms and a DCO walk of 0.5 ps rms a cycle (4 and 5 times the nominal file's), the standard deviation of G over 10 cold starts grew to 4 to 8 %, and single runs were off by up to 20 % at the fast stand-in. The DCO's white frequency noise averaged over 32 cycles leaves about 0.5 / (7.1 x sqrt(32)) = 0.012 steps a cycle, about 6 % of the 0.21 steps a cycle between the two ramps, and it wanders too slowly for a 64-cycle average at a lower rate to do better (we tried 0.12 step a cycle with 64 cycles, model). The walk that the model fits at each corner therefore decides whether normalisation lands within 10 %.

At ss the model's TDC is far from uniform (tests/cases/model_ss.json: steps from 5 to 16.5 ps, 10.3 ps on average, 10 ps for the eight stages either side of the zero). The ramps count TDC steps, so the readings measure the steps that the averaging windows sweep, 4 to 8 steps early for the first ramp, whose mean is about 9.4 ps. G came out 8.61 to 8.80 against 9.44 for the mean step (about -8 %) and about 9.1 for the 10 ps steps near the zero. With the same file made uniform at the mean step, G landed within -2.4 to -0.9 % in 5 runs (model). This is a property of the TDC rather than of the sequence, and the bandwidth rows judge its effect in lock.
