# Gain word of the loop bench

The loop bench wrote G = dt / s with s from the linear term of its quadratic fit of frequency against tracking units, which is the slope at TRK 0, and dt from the least-squares slope of all 32 TDC thresholds. The loop runs at TRK 8, and normalisation counts the central TDC steps that its ramps cross. On the model's fitted tanks the unit at TRK 8 is 0.955, 0.837 and 1.011 times the one at TRK 0 at tt, ss and ff, and the central step (stages 8 to 24) is 0.99, 1.01 and 0.96 times the least-squares step. The written G was therefore 4 % low at tt, 17 % low at ss and 5 % high at ff against the G that normalisation lands (6.13, 7.61 and 5.02 against 6.38, 9.14 and 4.78 on the committed parameter files).

The bench now takes the unit as the slope of the fit at TRK 8 (omelock.loop.tracking_unit) and the central step from the thresholds of its own TDC transfer (tdc_central_step_ps), and prints both. The staircase of the replay and the phase step still use the least-squares step, which is what the TDC's word follows across the range.
