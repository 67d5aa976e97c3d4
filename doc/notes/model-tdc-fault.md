# Planted TDC fault stops the transfer sweep

The planted fault tdc_delay_length draws every device of the TDC's slow-line cell at twice its length, and it must fail the jitter row through the model. We applied it with patch to a scratch copy of the tree and ran the model bench there at ss and at tt.

Neither run printed a jitter figure. The TDC transfer sweep, which the model takes its thresholds from, refused the patched TDC: at ss stage 23 and at tt stage 29 were clocked 20 times out of 101 planned, because the slow line no longer carries every event to the far stages within the sweep's timing plan. The model bench then exits non-zero, so the jitter row fails as not measured, which signoff counts as a miss. It does not fail by a jitter_ps above 1.5 ps, since there is no step to put into the TDC floor.

The fault is therefore caught, but through the transfer's own check rather than through the jitter estimate. A transfer sweep that could measure a step several times the design one would let the floor term show the miss directly.
