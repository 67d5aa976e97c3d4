# Crossings

The CI corners put the slow process with the hot end and the low supply, and the fast process with the cold end and the high supply, each with the passives that go with it. The specification's ranges also allow the mixed cases, so before the corners count as closed we run each block's shortest bench once at four crossings, and the DCO bench at a fifth, outside CI:

| Crossing | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot | ff | 1.14 V | 125 C | bcs |
| ff_slow_passives | ff | 1.26 V | -40 C | wcs |
| ss_fast_passives | ss | 1.14 V | 125 C | bcs |
| ss_fast_1v26 (DCO bench only) | ss | 1.26 V | 125 C | bcs |

crossings/crossings.toml includes signoff/omelock.toml and adds the five points as corners of its own. It lives outside signoff/, so CI does not run it. `make crossings` runs every block bench once at every crossing, each in its own folder under build/crossings/, and fails when a run printed no figure.

## What runs

- bias, dco, tdc_far and tdc, with their own rows.
- div2, with the c2c buffers. The I/Q row of the specification is a 3-sigma figure over 30 mismatch samples, and `--samples 0` leaves it out. The crossing configuration adds iq_spacing_nominal, which holds the same figure of the nominal circuit to the same limits, so the divider bench runs once with no mismatch. The 30-sample run was not made at any crossing.
- div30, with the retime flop.
- Every block runs as its schematic, except the drawn DCO, which runs as its merged extracted netlist. The runs A to C below were made with `--schematic`, before that changed.

The logic has no transistor corner and is not run, and neither are the loop and model benches.

We also ran the DCO and bias benches at ss and ff with `--at vdd=1.26`, which gives 1.26 V at 125 C. The DCO's device voltage is at its highest there.

## Runs

Every figure below is from the schematic, `signoff sim` with crossings/crossings.toml (signoff/omelock.toml for the div30 runs at tt and ff), one run a point.

| Run | Commit | Bias |
|---|---|---|
| A | 7c437a3 by `make crossings`, block cells as of 950dc56 | committed, from the beta multiplier alone |
| B | 64e1c3b | half of iout0 from the VGS over R reference |
| C | aeb1115 | two thirds of iout0 from the VGS over R reference |
| E | 5448c2f, DCO bench with a 0.1 ps first step where marked | as C, with the zero resistor in the VGS over R loop |

The DCO runs were made from a clean export of 887e8e8, whose DCO schematic carries no estimated wire loads, with the bias of A, B or C in place. Each takes 400 to 480 s of CPU. In the runs marked C, xm45's source area was 3.72 instead of 3.64 square microns, which was corrected afterwards.

## Results

| Crossing | Bench | Figures | Rows | Run |
|---|---|---|---|---|
| ss_cold | bias | i0 62.9 uA, i2 318 uA, start-up 53 ns | no row | A |
| ff_hot | bias | i0 156.7 uA, i2 799 uA, start-up 52 ns | no row | A |
| ff_slow_passives | bias | i0 76.3 uA, i2 385 uA, start-up 5.5 ns | no row | A |
| ss_fast_passives | bias | i0 142.3 uA, i2 730 uA, start-up 63 ns | no row | A |
| ss_cold | bias | i0 113.3 uA, start-up 75 ns | no row | C |
| ff_hot | bias | i0 131.2 uA, start-up 42 ns | no row | C |
| ff_slow_passives | bias | i0 100.0 uA, start-up 44 ns | no row | C |
| ss_fast_passives | bias | i0 147.5 uA, start-up 52 ns | no row | C |
| ss_cold | dco | margin 2.84, VGS 1.420 V | startup_margin missed, six rows met | A |
| ss_cold | dco | margin 3.42, VGS 1.463 V | all seven met | B |
| ss_cold | dco | no figure, a hold run stops at its first picoseconds | not measured | C |
| ff_hot | dco | margin 3.64, VGS 1.545 V | all seven met | A |
| ff_hot | dco | margin 3.33, VGS 1.498 V | all seven met | C |
| ff_slow_passives | dco | margin 2.92, VGS 1.539 V | startup_margin missed, six rows met | A |
| ff_slow_passives | dco | margin 3.40, VGS 1.580 V | all seven met | C |
| ss_fast_passives | dco | margin 3.72, VGS 1.557 V | all seven met | A |
| ss_fast_passives | dco | margin 3.79, VGS 1.568 V | all seven met | C |
| ff, 1.26 V, 125 C | dco | margin 3.73, VGS 1.698 V | dco_vgs missed, six rows met | A |
| ff, 1.26 V, 125 C | dco | margin 3.26, VGS 1.620 V | all seven met | B |
| ff, 1.26 V, 125 C | dco | margin 3.38, VGS 1.638 V | all seven met | C |
| ss, 1.26 V, 125 C | dco | no figure, most transients stop in their first 30 ps | not measured | A, B |
| ss_cold | bias | i0 113.3 uA, start-up 100.6 ns, phase margin 74.7 deg | bias_phase_margin met | E |
| ff_hot | bias | i0 131.2 uA, start-up 44.7 ns, phase margin 70.9 deg | bias_phase_margin met | E |
| ff_slow_passives | bias | i0 100.0 uA, start-up 49.4 ns, phase margin 70.7 deg | bias_phase_margin met | E |
| ss_fast_passives | bias | i0 147.5 uA, start-up 53.3 ns, phase margin 74.0 deg | bias_phase_margin met | E |
| ss_cold | dco, extracted | margin 4.25, VGS 1.492 V, 6.953 to 8.393 GHz | all seven met | E, first step as before |
| ss, 1.26 V, 125 C | dco, extracted | margin 3.38, VGS 1.632 V, 6.918 to 8.356 GHz | all seven met | E, 0.1 ps first step |
| ss_fast_passives, 1.26 V | dco, extracted | margin 4.10, VGS 1.687 V, 7.204 to 8.362 GHz | dco_vgs missed, six rows met | E, 0.1 ps first step |
| ss_cold | tdc_far | far_sign_ok 1, reach 3.52 ns, decide 1.86 ns | tdc_far_sign met | A |
| ff_hot | tdc_far | far_sign_ok 1, reach 3.51 ns, decide 1.32 ns | tdc_far_sign met | A |
| ff_slow_passives | tdc_far | far_sign_ok 1, reach 3.51 ns, decide 1.08 ns | tdc_far_sign met | A |
| ss_fast_passives | tdc_far | far_sign_ok 1, reach 3.52 ns, decide 1.84 ns | tdc_far_sign met | A |
| ss_cold | tdc | no figure, the sweep misses the window | tdc_step not measured | A |
| ff_hot | tdc | step 7.11 ps, DNL 0.21, INL 0.15 LSB | tdc_step met | A |
| ff_slow_passives | tdc | step 5.57 ps, DNL 0.27, INL 0.26 LSB | tdc_step met | A |
| ss_fast_passives | tdc | step 9.14 ps, DNL 0.21, INL 0.19 LSB | tdc_step met | A |
| ss_cold | div2 | no lane clock edge | iq_spacing_nominal not measured | A |
| ff_hot | div2 | 90.00 deg, duty 50.6 % | iq_spacing_nominal met | A |
| ff_slow_passives | div2 | 90.00 deg, duty 50.6 % | iq_spacing_nominal met | A |
| ss_fast_passives | div2 | 90.00 deg, duty 50.7 % | iq_spacing_nominal met | A |
| ss_cold | div30 | no operating point | realign rows not measured | A |
| ss_cold | div30 | first edge 3828 ps, count_ok 0, duty 25.1 % | all three realign rows missed | B |
| ff_hot | div30 | first edge 285 ps, count_ok 1, duty 50.1 % | realign_first_edge missed | A |
| ff_slow_passives | div30 | first edge 677 ps, count_ok 1, duty 50.1 % | realign_first_edge missed | A |
| ss_fast_passives | div30 | no FDIV edge within a FREF period of a realignment | realign rows not measured | B |

The tdc bench reports 123 to 170 s of CPU and the div30 bench 620 to 770 s. The bias runs take a few seconds, the div2 runs about 40 s and the tdc_far runs about a minute of wall time each. The div2, tdc and div30 benches do not use iout0, so the change of the bias does not touch their results.

## Failures

- The DCO's start-up margin was under 3 at both cold crossings, and at ff with 1.26 V and 125 C the open bank switches saw 1.698 V against the 1.65 V rating. The cause was the steep temperature slope of the bias current. Two thirds of iout0 now come from a VGS over R reference (see the note on the tail current's temperature slope). The first split, half from each source, cost the margin at the CI ss corner and was dropped.
- Runs E were made with the merged extracted DCO that CI simulates, without `--schematic`. The DCO bench then ran through at ss_cold as committed, and at ss with 1.26 V and 125 C once every transient started with a 0.1 ps step (see the note on the DCO bench at ss, 1.26 V and 125 C). At ss_fast_passives with 1.26 V the pair's gate-to-source voltage reaches 1.687 V in the top-code run, over the 1.65 V rating. The three cases are recorded in the DCO crossing attempts, and the last stays pending.
- With the final bias, the DCO bench gives no figure at ss_cold on the schematic. Its hold run with every tracking bit low stops with "timestep too small" at node trk8 about 1 ps into the run, and signoff voids the run. The bench had already printed a start-up margin of 3.98 from its operating point and AC sweep. The same stop hits most transients at ss with 1.26 V and 125 C with either earlier bias. In a scratch copy of the failing hold run, rshunt = 1e12, gmin = 1e-11, reltol = 5e-4 or trtol = 1 each let it run. The whole bench run from a scratch copy of its deck with rshunt = 1e12, followed by its post script, met all seven rows at ss_cold (margin 3.98, VGS 1.517 V, 6.683 to 8.234 GHz, settling 0.72 units). That copy is not the committed bench, so these figures judge nothing. The DCO bench belongs with the DCO, so the stop is listed as pending.
- At ss with 1.26 V and 125 C the DCO bench gives no figure with any of the three biases, and a scratch copy with rshunt = 1e12 stops there too (the start-up margin printed before the stop is 3.20 with the final bias). The device voltage there is known only from the standalone run of the note on the DCO at the crossings, 1.656 V with the committed bias. The final bias gives nearly the same iout0 at that point (120.5 against 120.8 uA), so we take the excess as unchanged. It is listed as pending.
- div30 had no operating point at ss_cold. The testbench now shunts every node with 1 Tohm (see the note on the div30 operating point at the crossings). With it the run completes and misses the three realign rows, as it does at ss. At ss_fast_passives the bench ends with no FDIV edge after a realignment. Both are the ss failure of the realignment that is already pending. ff_hot and ff_slow_passives miss realign_first_edge as ff does.
- The c2c buffers give no lane clock at ss_cold (see the note on the c2c at ss and -40 C). Not mended.
- The TDC bench gives no step at ss_cold, because the driver skew pushes the sweep off its window (see the note on the TDC bench window). The TDC itself works there. Not mended.

## Resized ACQ bank and 12.6 um tail share

The DCO was run again at every crossing after its ACQ bank was resized and xm45 went to 12.6 um (see the note on the ACQ transitions and the DCO crossing attempts). A fifth point, ss_fast_1v26 (ss, 1.26 V, 125 C, bcs), is now a corner of crossings/crossings.toml, where `make crossings` runs the DCO bench alone, since that is where the pair sees its largest voltage. Every figure is from the merged extracted DCO with the other blocks as schematics.

| Crossing | acq_step_max_units | startup_margin | vgs_max_v | settle_units | fmin to fmax (GHz) | Rows |
|---|---|---|---|---|---|---|
| ss_cold | 6.68 | 3.85 | 1.457 | 0.834 | 7.008 to 8.493 | all met |
| ff_hot | 5.74 | 3.35 | 1.453 | 0.440 | 7.166 to 8.336 | all met |
| ff_slow_passives | 6.57 | 3.38 | 1.547 | 0.029 | 6.914 to 8.438 | all met |
| ss_fast_passives | 6.55 | 3.73 | 1.499 | 1.010 | 7.277 to 8.442 | dco_settle missed, the others met |
| ss_fast_1v26 | 5.74 | 3.83 | 1.641 | 0.260 | 7.253 to 8.431 | all met |

The ss_fast_1v26 run is `signoff sim crossings/crossings.toml dco --corner ss_fast_1v26 --samples 0 -j 1`. The four others were started by `make crossings` on a machine loaded with three loop benches, and each ran out of the bench's 20 minutes. Their figures come from the decks that signoff wrote, run by ngspice without a time-out, and the bench's post script (`python3 -m omelock.dco`). The settling at ss_fast_passives is the TRK step from 16 to 0, 1.010 units 8 ns after the step against 1.0; it was not mended and is listed.

## CI corners after the change

| Corner | Bench | Figures | Rows | Run |
|---|---|---|---|---|
| tt | dco | margin 3.67, VGS 1.574 V, 6.759 to 8.180 GHz | all seven met | C |
| ss | dco | margin 2.91, VGS 1.486 V | startup_margin missed, six rows met | B |
| ss | dco | margin 3.13, VGS 1.519 V, 6.673 to 8.213 GHz | all seven met | C |
| ff | dco | margin 3.70, VGS 1.577 V | all seven met | B |
| ff | dco | margin 4.12, VGS 1.620 V, 6.827 to 8.121 GHz | all seven met | C |
| tt | div2 | 90.00 deg, duty 51.1 % | iq_spacing_nominal met | B |
| tt | div30 | first edge 37.5 ps, count_ok 1, duty 50.2 % | all three realign rows met | B |
| ff | div30 | first edge 628.7 ps, count_ok 1, duty 50.1 % | realign_first_edge missed, as pending | B |
| tt, ss, ff | bias | i0 120.3, 115.4 and 126.4 uA, start-up 35 to 50 ns | no row | C |
| tt | dco, extracted | margin 3.93, VGS 1.552 V, 7.045 to 8.357 GHz | all seven met | D |
| ss | dco, extracted | margin 3.30, VGS 1.493 V, 6.937 to 8.360 GHz | all seven met | D |
| ff | dco, extracted | margin 4.49, VGS 1.616 V, 7.140 to 8.336 GHz | all seven met | D |

Runs marked D are `signoff sim signoff/omelock.toml dco` at 50d0508 from a clean export, with the drawn DCO core as the merged extracted netlist that CI simulates (build/extracted as the layout flow had left it at that commit) and the final bias. They took 467 to 487 s of CPU each.

The div30 runs at tt and ff carry the rshunt of the testbench and give the figures that the pending list already holds. The div30 bench at ss and the divider's 30-sample runs were not repeated.
