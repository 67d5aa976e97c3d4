# CI wall time against the 45-minute budget

## Cause

The clean-clone CI run of 9b13455 (CI4) took 2,834 s on this idle 8-core machine, 47 minutes against the budget of 45. Its critical path was the loop bench's transistor run at ff, which took 2,305 s of wall for 2,061 s of CPU: at five nice steps it still shared its core with the other benches for about a tenth of the time. Before the spec check, about 95 s went to the build and the unit tests, and after it the faults check took 384 s, most of them the model bench's TDC transfer followed by the TDC dither run, which the tdc and model benches ran one after the other.

## Fix

- The unit tests run beside the sign-off. The tests write only under build/cocotb, build/cosim (rebuilt only when stale, and `make cosim` runs first), one cocotb result file in tests/logic that no bench reads, and their own temporary folders, and `.ci/run` waits for them and fails on their verdict.
- The loop bench's transistor run has ten nice steps instead of five. Three such runs take three of the eight cores, and the other benches share the other five as before.
- The tdc bench and the model bench's TDC run start the transfer and dither decks side by side (omelock.tdc.run_both). The decks are the same files. A check run at tt (`signoff sim signoff/omelock.toml tdc --corner tt`) printed every figure as CI4 did, in 168 s of wall on an idle machine. tests/test_tdc.py holds both runs at a barrier, so a sequential call fails it.

## Cause, CI11

The clean-clone CI run of e2b117f (CI11) took 8,207 s on this 8-core machine, and the CI run of the same commit did not finish within CI's 120 minutes: its spec check alone took 6,624 s. In CI11 the load stood near 20 on 8 cores for most of the run. The timestamps of its run folders show three things:

- At the start, signoff's nine jobs ran three loop benches (each its transistor run, three tracking runs and the TDC transfer and dither), three model benches (each up to five block runs and four single realignments at once), the flow, the logic bench and a div2 sample: near fifty ngspice, Icarus and OpenROAD processes on eight cores. Every bench's CPU a corner came out 1.9 to 2.6 times CI8's for the same work (loop transistor runs 4,359 to 4,726 s against 1,751 to 1,918 s, 42,521 time points at tt in both), so the share of a core that a process gets falls well below its share of the time.
- The model bench read its realignment residual from ten single realignments of the div30 deck, each 17.5 ns long (106 s of CPU at tt on the idle machine in a rerun of CI11's deck), and the div30 bench swept the same residual in its own three runs. Its tt run spent 2,600 of its 3,181 s of wall in these realignments.
- The faults check reran the model bench at every corner on a copy with a patched TDC, and so reran all its block runs, though only the TDC's deck reads the patched line: 1,322 to 1,378 s of wall after the spec check.

## Fix, CI12

- Block runs are shared through a store of runs (omelock.runcache), which .ci/run empties and names in OMELOCK_RUN_CACHE. A run is keyed by what ngspice reads: the deck with the project files it includes written in place, only the subcircuits it instantiates, kit files by path, the folder's .spiceinit with the project root taken out, and the output files' names. A run found in the store is copied into the run folder and costs no CPU; two benches asking for the same run at once make it once. The faults check's rerun of the model bench then makes only the TDC runs that its patch changes, and the loop and model benches share the TDC transfer and dither at each corner.
- The model bench takes its residual from the div30 bench's own sweep (omelock.realign.sweep), as it did before attempt 15, instead of ten single realignments. Whichever of the two benches asks first makes the three runs; the other takes them from the store. The sweep's runs are in a row, so they get the loop transistor run's ten nice steps.
- Checked offline on CI11's run folders: the keys of the model bench's DCO, settling, kick, noise and switching decks at tt are the same in the spec check and in the faults check's patched copy, and its TDC decks' keys differ; the keys of the loop's and the model's TDC decks at tt are the same. CI11's ten single realignments, matched by their schedules, also gave the same keys in both; they were named by the order in which their workers started, which differs between runs, so the store could not have matched them by name.
- The model rows with the div30 sweep's residual, replayed in the model from CI11's fitted parameters with only the residual window changed (CI11's div30 bench: -29.7 to 127.7, 77.5 to 275.8 and -78.7 to 99.0 ps): cold start 3.544, 4.080 and 3.496 us, relock 0.272, 0.264 and 0.264 us at tt, ss and ff (CI11: 3.544, 3.664, 3.984 and 0.328, 0.416, 0.296); bandwidth 2.247, 2.136 and 1.926 MHz and peaking 1.164, 1.190 and 1.211 dB, from the G of each replayed cold start (CI11: 2.204, 2.149, 1.939 MHz and 1.166, 1.177, 1.229 dB). Scratch scripts, model only.
- Run at tt on this machine with one store, outside CI (schematic blocks, extracted DCO): `signoff sim signoff/omelock.toml div30 --corner tt`, with the model bench started beside it, printed every div30 figure as CI11 did (first edge -29.7 to 127.7 ps, duty 50.79 %, 1691.47 uA, illegal-state recovery 46) in 1,075 s of wall and 927 s of CPU, one of its four runs taken from the store; the model bench took two of the sweep's three runs from the store, met every row (cold start 3.528 us, relock 0.272 us, bandwidth 2.231 MHz, peaking 1.170 dB, jitter 0.500 ps) and printed 1,301 s of model CPU. The same model bench on a copy with the tdc_delay_length fault's patch, with the same store, reused 35 runs, made only the TDC transfer and dither, missed the jitter row (5.54 ps) as the fault check asks, and took 322 s of wall and 630 s of CPU, against 1,322 to 1,378 s of wall for each corner of CI11's faults check.

## Result, CI12

The clean-clone CI run of 4e89041 (CI12) took 4,883 s, exit 0, with the same verdicts as CI11 (spec 30 of 36, faults 3 of 3; dco faults 1 of 1) and 624 tests passed. The spec check took 4,385 s and the faults check 463 s (CI11: 6,763 and 1,388 s).

- Every figure that CI11 printed for the loop, div30, TDC, DCO, bias, div2 and power-down benches came out the same. Only the model rows moved, since the model now reads the div30 bench's residual: cold start 3.528, 4.080 and 4.000 us, relock 0.272, 0.264 and 0.296 us, bandwidth 2.231, 2.145 and 2.104 MHz, peaking 1.170, 1.177 and 1.166 dB at tt, ss and ff, all met.
- Each model bench took the TDC transfer and dither from its corner's loop bench (two runs reused) and made the div30 sweep itself, ending after 2,113 to 2,235 s of wall; each div30 bench then reused the sweep's three runs and took 196 to 245 s. The faults check's model reruns reused 35 runs each and took 407 to 456 s.
- The critical path is now the loop bench's transistor run: 3,394 to 3,705 s of CPU for 42,521 time points, the bench 3,708 to 3,905 s of wall. Rerun alone on the idle machine, CI12's tt transistor deck cut to 20 ns took 587 s of CPU for 7,558 time points (78 ms each, with the operating point), against 80 to 87 ms in CI12, so the share of the machine is not what makes it long: the top level with attempt 17's div30 costs that much a time point. The plan's first cut measured 70 ms.
- After the last loop bench the DCO bench still ran for about 8 minutes: it starts only once the div2 samples free one of the nine jobs. A larger job count would start it sooner but put more runs beside the transistor runs from the start; it was not tried.
- The 45 minutes are still missed. bench_cpu stays listed with these figures.

CI13, the clean-clone CI run of 6df208b (same product, documents changed), took 5,130 s with the same verdicts and 624 tests passed: spec check 4,634 s, faults check 454 s, loop transistor runs 3,567 to 3,917 s of CPU, model rows as in CI12.
