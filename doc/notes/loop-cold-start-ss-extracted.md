# Cold start at ss on the extracted DCO

## Cause

On the merged extracted DCO the model bench at ss (CI run of 93acfb5, model fitted to that run's transistor block runs) settled no cold start from any of its four phases, and so gave no relock. Acquisition ends with TRK at 3 to 4 instead of near 8, because the ACQ bank's largest step at ss is 4.81 MHz (DCO bench, extracted DCO), 11 tracking units of 0.433 MHz. The normalisation's forced ramp then reaches a rail on all three tries of the ramp back, and the sequencer ends in cal_fail. On the schematic the tracking unit was about 1.0 MHz and the same step was under 5 units.

## Fix

Not made yet. A slower ramp only moves which try stays off the rail (cold start at ss attempts record). The fix we expect to work is in the DCO: a tracking unit nearer its schematic size, by a larger tracking MIM or less wiring on its node, and ACQ bits trimmed on the extracted netlist so that no step exceeds about 1.4 times the mean. The rows cold_start and relock stay in the pending list until then.
