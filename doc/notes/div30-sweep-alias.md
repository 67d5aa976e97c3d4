# div30: testbench phase sweep aliased

## Cause

The first version of the div30 testbench swept the phase by delaying the 7.5 GHz tank drive of div2 in six steps of 44.4 ps. div2 can start in either of its two states, and the state it takes depends on the delayed start of the drive. At tt the six runs gave I phases of 83, 261, 38, 83, 261 and 38 ps after FREF, so only three distinct phases were measured and the reported worst offset (166 ps) covered half the sawtooth.

## Fix

The clocks now start the same way in every run, and the sweep delays the FREF source instead (alterparam on its delay). The testbench also writes ck_qb and fref_r, so the phase of each run and the arrival of fref_r can be checked from the waveforms.
