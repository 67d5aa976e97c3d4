# CI wall time against the 45-minute budget

## Cause

The clean-clone CI run of 9b13455 (CI4) took 2,834 s on this idle 8-core machine, 47 minutes against the budget of 45. Its critical path was the loop bench's transistor run at ff, which took 2,305 s of wall for 2,061 s of CPU: at five nice steps it still shared its core with the other benches for about a tenth of the time. Before the spec check, about 95 s went to the build and the unit tests, and after it the faults check took 384 s, most of them the model bench's TDC transfer followed by the TDC dither run, which the tdc and model benches ran one after the other.

## Fix

- The unit tests run beside the sign-off. The tests write only under build/cocotb, build/cosim (rebuilt only when stale, and `make cosim` runs first), one cocotb result file in tests/logic that no bench reads, and their own temporary folders, and `.ci/run` waits for them and fails on their verdict.
- The loop bench's transistor run has ten nice steps instead of five. Three such runs take three of the eight cores, and the other benches share the other five as before.
- The tdc bench and the model bench's TDC run start the transfer and dither decks side by side (omelock.tdc.run_both). The decks are the same files. A check run at tt (`signoff sim signoff/omelock.toml tdc --corner tt`) printed every figure as CI4 did, in 168 s of wall on an idle machine. tests/test_tdc.py holds both runs at a barrier, so a sequential call fails it.
