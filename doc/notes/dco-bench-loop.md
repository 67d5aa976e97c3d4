# DCO bench: code loop lost its counter

## Cause

The first DCO bench stepped the codes with a `while` loop on a vector made by `let code = 0`. Every `tran` opens a new plot, and the counter stayed behind in the plot it was made in, so the second pass failed with "&code: no such variable" and the run produced no figures.

## Fix

The sweeps use `foreach code 0 1 2 ...` with the code list written out. A `foreach` variable is a shell variable of the control language and is not tied to a plot, so it survives `reset` and `tran`. File names take it as `{$code}` because a plain `$code_16_8` reads as one variable name.
