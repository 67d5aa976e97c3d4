# Logic bench

The logic bench runs omelock_logic in Icarus 13 under cocotb, closed around the phase-domain plant (omelock.plant) and stepped alongside the bit-true copy of the logic (omelock.sequencer.Sequencer). Every reference cycle the plant's edge error becomes a TDC word, the word goes to the RTL and to the copy, and every output of the RTL (arm, pvt, acq, trk, lock, lol, cal_fail and rdata) is compared with the copy's. The codes then go back to the plant. rdata walks through all sixteen addresses, one a cycle, so the sequencer state, the offset, I, G and the settings are compared too. A case fails at the first cycle that differs, and also when its own check of the loop's behaviour fails.

## Timing

| Event | When |
|---|---|
| TDC word of FREF edge k | driven 1 ns after edge k, sampled by the RTL on the falling edge |
| outputs of update k | read at edge k + 1 and compared with the copy |
| PVT, ACQ, TRK of update k | act on the DCO over the period that ends at edge k + 2 |
| arm raised by update a | FREF_R of edge a + 2 presets div30, and edge a + 3 carries the realigned residual |

This is the timing that omelock.sequence uses. Only the first preset of an arm pulse moves the edge, since the second finds the divider already aligned. The realignment takes FREF's phase to the DCO clock as the case's starting phase less the edge error at that moment, also as omelock.sequence does, so the residual moves with the error just as a real divider's would.

With the half-period grid the model's divider leaves at most 67 ps (half of its 133.3 ps grid) at every corner, inside the TDC's reach of 82.5 to 93.0 ps at ff. The cases for a residual beyond the TDC's range therefore set the residual outright, half a step past the last threshold, to show that the logic still pulls in from a saturated word.

## Parameters

Cases run on tests/cases/plant_nominal.json (hand-written design values), on two stand-ins scaled from it toward the slow and fast corners (TDC step 9.85 and 5.33 ps, tracking unit 0.8 and 1.15 times, tank 1.04 and 0.96 times, named scaled_ss and scaled_ff), and on the model's own files tests/cases/model_tt.json, model_ss.json and model_ff.json. The stand-ins are test inputs, not corners of the model.

## Figure

`python3 -m omelock.logic_bench`, started in the project root, builds the RTL in $SIGNOFF_DIR (or build/logic_bench when run by hand), runs every case, and prints one line a case and `failures = N`. The cases are shared out over four Icarus processes (`--jobs N`), longest first from a table of case times, each in a run_N folder of its own with its own build and results file and the same seed; every case of the list must come back exactly once from one of them. On a shared machine four processes took 59 s of wall against 105 s for one (the serial run's 170 logged lines matched line for line). N counts the failed cases that are not listed misses. A listed miss is printed with its reason and not counted. A compile error, a simulator crash, a missing or unreadable results file, a case without a result or a result for an unlisted case makes the bench exit with 1 and print no figure.

The only listed misses are the cases at tt, ss and ff while the model's parameter file for that corner is missing. The list is built when the bench runs, so such a case counts again as soon as make model has written its file.

cocotb names a parametrised case by index instead of by value when a value is longer than ten characters, and the bench then reports no result for the names it expects. The stand-ins therefore have short names.

## Cases

| Case | Checks beyond the comparison |
|---|---|
| reset_leaves_no_unknown | no X or Z on any output in reset and in 64 cycles after it |
| random_tdc_matches_model | 4400 cycles of closed-loop, slewing, saturated and bubbled words, random writes (CTRL with start and relock, settings, codes), two pd pulses, and a sequencer run on a toy DCO; fails unless lock, lol, both rails, saturation, hold and the sequencer all occur |
| track_from_stored_codes | preset codes, G and I, four starting phases: lock within 400 cycles, held for 128, mean error within a TDC step |
| latency_is_one_cycle | TRK moves exactly one period after the edge of the word that moved it |
| phase_hit_gives_loss_of_lock | a hit of 40 steps raises lol within 8 cycles, lock drops, and lock returns |
| gear_shift_during_transient | the automatic shift falls while the error is above two steps, and the error does not grow after it |
| ramp_into_rail | a frequency ramp past the tracking range: TRK on its rail for more than 20 cycles with I unchanged, TDC saturated, TRK off the rail within 40 cycles after the ramp returns, lock again |
| relock_after_power_down | pd for 50 cycles by hand: codes and I frozen, lock and lol low, lock again after arm and the wide gear |
| residual_beyond_tdc_range | a realignment residual just past the TDC's reach saturates the word, and the loop locks |
| garbled_and_refused_writes | writes to read-only and unused addresses, fields with every upper bit set, X on wdata without a strobe, mode 3 as hold |
| reset_in_lock | reset while locked sets every output to its reset value at once, with no X |
| cold_start | a DCO just started and a start write, at four starting phases: lock within 721 cycles and held, no cal_fail, normalised G within 10 % of 1/s at the codes found, mean error within a step |
| relock_after_power_down_sequenced | after a cold start, 50 cycles of pd with the DCO stopped: the sequencer waits in restart, relocks on the same PVT and ACQ within 221 cycles and never falls back to a cold start |
| relock_from_stored_codes | the same with a relock written to CTRL |
| relock_beyond_tdc_range | a relock whose residual saturates the TDC recaptures with ACQ and locks |
| phase_hit_relocks | under the sequencer, lol after a hit starts a relock, which locks |
| cal_fail_when_dco_cannot_reach | a DCO whose top code is 2 % short of 7.5 GHz: cal_fail with cause 1, codes held for 64 cycles |
| cal_fail_when_gain_out_of_range | GAIN_MIN set to its top: normalisation ends in cal_fail with cause 2, codes held for 64 cycles, and a CTRL write returns the sequencer to idle |
| normalisation_ramp_repeats_after_rail | tracking units 0.3 of nominal: TRK touches a rail in the second ramp, the window runs again at half rate, and the start locks |
| cal_fail_when_ramps_clip | tracking units 0.2 of nominal: three clipped ramps end in cal_fail with cause 3, codes held |
| drift_in_lock_steps_acq | a drift worth three ACQ steps over 3000 cycles: ACQ moves by at least two, lock holds throughout |
| sequencer_settings_clamped | every index with 0, all ones, 2^23 and 3 written: each reads back cut and clamped as the register map says, indices past the table read 0 |
| owned_codes_refused_while_running | GAIN, INTEG, PVT and ACQ writes during a cold start are refused, and the start still locks |
| filter_matches_copy | omelock_loop_filter alone, 6000 updates of random error, offset, coefficients, G, loads, rescales and writes against the filter step of the copy; fails unless some rescales end at a clamp |

## Results

From one `python3 -m omelock.logic_bench` run on this machine, with the RTL, the bit-true copy and the model's parameter files for tt, ss and ff as committed with this note: failures = 0 over 43 cases, none of them listed as a miss. The run took 36 s of wall time.

| Parameters | Cold start to lock output (cycles, four phases) | Normalised G against 1/s | Relock after pd to lock output (cycles) |
|---|---|---|---|
| nominal | 551 to 556 | -3.7 to +0.4 % | 71 to 80 |
| scaled_ss | 549 to 552 | -1.0 to +0.3 % | 71 to 76 |
| scaled_ff | 551 to 557 | -6.3 to -2.4 % | 75 to 83 |
| tt (model) | 549 to 552 | -2.7 to -1.1 % | 75 to 77 |
| ss (model) | 550 to 552 | -4.7 to -2.6 % | 71 to 75 |
| ff (model) | 552 to 556 | -2.2 to +0.6 % | 71 to 79 |

These counts include the 64 cycles that the lock detector waits, and are not the cold-start and relock rows, which the model judges on the edge error.

We checked by hand, in a copy of the project outside the working tree, that the planted fault loop_filter_sign (the integral path's sign flipped in the RTL filter) raises the figure from 0 to 39, with the parameter files of every corner in place.
