# Model agreement on the extracted DCO

The loop bench at tt on the extracted DCO core locked on both runs, but model_error_pct came to 24.2 % against the specification's 20 %. The transistor run's edge returned from the two-step phase step more slowly than the replay's, from -15.5 ps at its deepest to -5.2 ps after ten cycles, and its last cycles stayed just outside the lock window, so the bench printed no power.

We have not found the cause. Two differences between the run and the replay are candidates. The model bench fits the extracted tracking bank with a settling ratio of 8.2 and a time constant of 1.18 ns at tt, so a code change overshoots in frequency for part of the cycle, where the schematic's ratio was -0.10. TRK also went down to 2, and the replay uses the tracking fit of the DCO search, whose three points (TRK 0, 8 and 16) may not follow the extracted bank closely at the low codes. The next step is to give the replay the fitted bank settling and to compare the frequency at TRK 2 to 8 in the run with the fit.
