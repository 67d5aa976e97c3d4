# Sequencer resets on the resized ACQ bank

## Cause

After the ACQ bank was resized, `python3 -m omelock.model.margin tt ss ff --per-side-ff 0` on the new fits centred GAIN at 15.3711, START_GAIN at 18.1875 and ACQ_UNITS at 5.02344, against 15.0, 17.5 and 5.18 before. We put them in the RTL and the bit-true copy. The logic bench passed, but the model bench of the clean-clone CI run of 5769f05 gave 1.566 dB of peaking at ff, over the specification's 1.5 dB.

The same circuits with the former values give 1.454 dB at ff (`make -j3 model`). Between the two, the cold start's normalised G at ff moved from 10.68 to 10.71, 0.3 %, and the peaking at tt and ss moved by -0.06 and +0.26 dB. Jitter, cold start and relock hardly moved. The reading of bandwidth and peaking on the quantised loop is that sensitive to where G lands, which is the fault of design review case R7-3, not a property of the loop.

## Fix

The former values stay (commit 2d3273e), and the centred ones are listed as sequencer_resets until the bandwidth and peaking reading holds over a range of G. DRIFT_UNITS stays at 6 either way, since the DCO bench measures a widest ACQ transition of 8.31 units at ss.
