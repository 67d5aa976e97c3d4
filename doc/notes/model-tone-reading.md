# Single-tone reading of bandwidth and peaking

## Cause

The model read bandwidth and peaking from a 1 ps sinusoid on the FREF edges, one tone at a time at 14 frequencies, with the quantised loop in lock. The TDC step is 5.4 to 10 ps, so the tone moved the TDC input by a small fraction of a step, about as much as the loop's own wander. The TDC's gain in lock then depends on the size of what it sees, and the reading followed the tone. Tones of 0.3, 1, 3 and 10 ps read 1.82 to 2.40 MHz at tt and 0.18 to 1.92 dB of peaking at ss, and one tone estimate carried about 0.23 dB of noise of its own (design review case R7-3). The peaking moved by 0.1 dB for a 0.3 % change of G (see the note on the sequencer resets on the resized ACQ bank).

A larger tone did not cure it. At ff and one lock position, tones of 1, 1.5, 2, 3 and 4 TDC steps read 2.01, 2.18, 2.36, 2.33 and 2.25 MHz (model, scratch runs on tests/cases/model_ff.json). In the same scratch runs the reading still moved by 0.24 MHz over half to twice a step with the dither replaced by a random one, the loop's noise off and the tracking bank's settling taken out, so we take the cause to be the sinusoid itself: it keeps the TDC input on the same few thresholds, whose steps at ff run from 0.64 to 1.64 of the mean. The tracking bank leaves no room for tones large enough to average them.

## Fix

The FREF edges now carry Gaussian phase noise of one TDC step rms, flat above 1 MHz and rising as 1/f^2 below it, from 0.1 to 4 MHz. |H| is the cross-spectral estimate S_xy / S_xx over Welch segments, and each of 16 readings (four positions, four fixed seeds) gives its own bandwidth and peaking. The worst is judged and the spread is printed. A Gaussian input spreads over many thresholds at once, and the flat part keeps it near half a step rms.

At tt, half and twice the stimulus read 2.305 and 2.300 MHz against 2.309, and 1.123 and 1.103 dB against 1.161 (model, tests/cases/model_tt.json, position 0.5, two seeds, 65,536 cycles, tests/test_model_reading.py).

The model bench at tt (`signoff sim signoff/omelock.toml model --corner tt`) then read 2.219 MHz (2.150 to 2.219 over the 16 readings) and 1.150 dB (1.083 to 1.150), where the single tone had read 1.640 MHz and 1.255 dB. The same bench read 2.172 MHz and 1.195 dB at ss and 1.882 MHz and 1.232 dB at ff, every model row met.

Cold start, relock and drift in lock ran the TDC at the dither's idle code until this change. omelock.sequence now steps the dither copy on every falling edge as the logic does, so the TDC sees the permuted codes whenever the narrow gear tracks.
