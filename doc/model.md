# Phase-domain model

The model is a cycle-by-cycle plant of the loop (omelock/plant.py) with parameters fitted at each corner to short transistor runs of the blocks, made by the model bench itself through signoff's header and netlist. Around the plant sit the bit-true loop filter (omelock/loopfilter.py) and the sequencer (omelock/sequence.py), so the model steps exactly what the logic does, one reference cycle at a time. The bench prints the figures of the model rows (jitter, bandwidth, peaking, cold start, relock, reference spur), the drift case in lock and the fitted parameters behind them, and writes the parameters as JSON in its run folder. `make model` runs it at tt, ss and ff and copies the JSON to tests/cases/model_CORNER.json, which the logic bench reads.

## Plant

Every call of `Pll.cycle(pvt, acq, trk)` applies the codes at a FREF rising edge and returns the FDIV edge error at the next one. The FDIV edge is found by counting 60 DCO cycles from the present one, with the DCO frequency after a code change written as

    f(t) = f(codes) + d_bank exp(-t / tau_bank) + d_trk exp(-t / tau_trk)

where each deviation d starts at the ratio times the frequency step of its bank and decays from cycle to cycle. The DCO frequency is the resonance of the fitted tank, L (2 pi f)^2 C(codes, f) = 1, with C(codes, f) = C(codes) + s (f - 7.5 GHz). C(codes) adds the bits' capacitances, and s holds the tank's change of capacitance with frequency, without which the fit missed the banks' MSB transitions by up to 18 MHz on the merged extracted DCO (see the note on the tank fit at the MSB transitions). The TDC word sets q[k] when the error exceeds the measured threshold of stage k. Realignment sets the error to a sawtooth over FREF's phase to the clock, and power-down stops FDIV, so the TDC reads all ones.

| Parameter | Source |
|---|---|
| inductance_h | sum of the series inductors of models/coil.spice |
| c_max_f, c_pvt_f, c_acq_f, c_trk_f, c_slope_f_per_hz | least-squares fit of C = 1 / (L (2 pi f)^2) at the measured f to 17 code runs |
| bank_tau_s, bank_ratio | PVT step 15 to 16 through the kit's drivers, less the mid-code run, fitted from 0.8 ns after the step |
| trk_tau_s, trk_ratio | TRK step 0 to 8, less the same held run |
| startup_s | mid-code run from a 20 uA kick, 90 % of the final swing |
| bias_startup_s | bias block from pd low to iout0 at 0.9 of its final value; after pd the DCO stays stopped this long |
| tdc_thresholds_s | omelock.tdc.transfer, the TDC as the top level drives it |
| dco_walk_s | white part of the DCO phase noise, as a random walk a reference cycle |
| tdc_noise_s | FDIV edge jitter at the TDC input |
| ref_jitter_s | the assumed reference, integrated over 10 kHz to 62.5 MHz |
| realign_grid_s, realign_centre_s | span and centre of the first FDIV edge after arm, from the div30 bench's residual sweep at the same corner; none where that run gives no realigned edge |

## Block runs

All runs are plain ngspice decks, most of them written by omelock/model/blocks.py, four at a time, with the DCO, coil, div2, bias and the kit's bank drivers connected as in the top level. The tank starts from a 60 ps kick of 7 mA, and every code's frequency is the mean over 1.2 to 2.5 ns. The mid-code run goes on to 6.5 ns. Its last nanosecond corrects all code frequencies for the drift that follows the kick (window_bias), and it is the reference that the settling runs are compared with.

| Run | Deck | Gives |
|---|---|---|
| 17 codes | each bank bit flipped from mid-code, PVT 15 and ACQ 15 at mid-code, both ends, TRK 0, 8, 16 | tank fit |
| settling, trk_settling | code step at 1.5 ns through the drivers | bank settling |
| startup | mid-code, 20 uA kick | start-up time |
| bias_startup | the bias block alone with the bias bench's diode loads, pd released at 20 ns through two kit inverters, 420 ns | bias start-up time |
| kicks | 16 charge kicks of 10 fC, 1.4375 cycles apart, 200 steps a cycle | impulse sensitivity |
| bias0 to bias7 | .noise with the tank nodes held at eight points of the cycle | cyclostationary noise currents |
| coil | .noise of the coil with both ends held | tank loss noise |
| switching | .noise of div2 and a c2c with the tank held at its crossing | buffer edge jitter |
| tdc transfer | omelock.tdc.transfer | thresholds, step, offset |
| realign | omelock.realign.sweep, the div30 bench's residual sweep (div30, retime, c2c, div2 and bias), three runs in a row on a fifth worker at raised priority; in CI the div30 bench and this bench share these runs through the store of runs (omelock.runcache), so the residual is the div30 bench's own at the corner | realignment residual |

The noise runs use the default sparse solver, since KLU breaks .noise.

## Noise

The DCO phase noise follows A General Theory of Phase Noise in Electrical Oscillators (impulse sensitivity function, cyclostationary sources). The kick run measures h = delta phi / delta q directly at 16 phases of the cycle, so q_max is not needed:

    S_phi(f) = [ mean(h^2 S_white) + (mean(h sqrt(S_flicker(f))))^2 ] / (2 pi f)^2

S_white at each bias point is the held-node current noise at the carrier plus the coil's, and S_flicker is the excess of the low-frequency noise over it. The other sources:

- TDC quantisation, from Digital Radio Processor (DRP) Alternative to Conventional RF, Phase Noise Due to TDC: L = (2 pi)^2 / 12 (dt / TV)^2 / fR, with TV the output period, low-passed by the loop.
- Tracking quantisation: the carried rounding residue leaves a white FDIV edge error of one unit's drift a cycle over sqrt(12), high-passed by the loop.
- Reference: an assumed typical 125 MHz crystal oscillator, L = -120, -140, -150 and -155 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz and flat beyond, times 30 to the output and low-passed. No part has been chosen or measured.
- div2 and c2c: output noise at the crossing over the edge's slew, white at the output. The c2c is read at its input pair, because its inverters have a small-signal gain at their trip points that no edge sees.
- div30: taken as sqrt(2) times the c2c's edge jitter, an assumption, because a standalone run of the TSPC ring gave no FDIV edge (see the note on the div30 run). It enters at the TDC and is low-passed.

Each source is integrated from 10 kHz to 62.5 MHz at 3.75 GHz through the linear loop at its gain, and jitter_ps is their root sum of squares. It is an estimate from simulated sensitivities and device noise.

## Loop

The linear loop is the closed-loop response of Digital Radio Processor (DRP) Alternative to Conventional RF, Closed-Loop Frequency Response, H(s) = N (alpha fR s + rho fR^2) / (s^2 + alpha fR s + rho fR^2), and its sampled form with one cycle of latency,

    L(z) = g (alpha (z - 1) + rho) / (z (z - 1)^2),   H = L / (1 + L)

with g the product of G and the drift a tracking unit causes in TDC steps (1 after normalisation). At the narrow gear's alpha = 0.075 and rho = 1.0e-3 it gives 1.97 MHz and 1.04 dB.

bandwidth_mhz and peaking_db come from the quantised loop in lock: the plant, the TDC word with its dither and the bit-true filter in the narrow gear, with every noise source. G is the one the sequencer's gain normalisation leaves at the end of the slowest cold start. Where no cold start settles, the reading is printed under other names (section Cold start, relock and spur).

The stimulus is Gaussian phase noise on the FREF edges, one TDC step rms, with a density that goes as 1 + (1 MHz / f)^2 from 0.1 to 4 MHz and is zero outside. The flat part holds the TDC input near half a step rms, so the TDC works over several thresholds and not as a bang-bang detector. The 1/f^2 part adds signal near the peak (about 0.45 MHz), where the loop follows it and it takes little of the tracking bank. Twice this stimulus still keeps TRK off its rails at tt (four positions and four seeds of 65,536 cycles, model).

|H| is the cross-spectral estimate |S_xy / S_xx| from the FREF edges to the FDIV edges, over Welch segments of 4096 cycles with a Hann window. Each point is the mean of the bin ratios within 20 % of its frequency (in log frequency), and the points run from 0.15 to 3.2 MHz. The bandwidth is the first -3 dB crossing and the peaking is the largest |H| above 0 dB. Each reading runs 131,072 cycles after 600 of warm-up.

The lock point is placed at four positions between two tracking codes, and each position runs with four fixed seeds (plant noise and stimulus), 16 readings in four processes. The bench prints the worst as bandwidth_mhz (furthest from 2 MHz) and peaking_db (largest), and the spread as bandwidth_min_mhz, bandwidth_max_mhz, peaking_min_db and peaking_max_db. A reading in which TRK touches a rail, or whose response does not fall through -3 dB below 3.2 MHz, leaves both figures out, so their rows fail as not measured.

tests/test_model_reading.py holds the reading to known cases:
- the sampled linear loop with no quantiser reads within 0.05 MHz and 0.05 dB of the linear figures (1.944 MHz and 1.02 to 1.03 dB against 1.971 MHz and 1.042 dB);
- at the tt parameters the quantised loop reads within 0.1 MHz and 0.1 dB from half to twice the stimulus (table below);
- the quantised loop at half the gain reads under 0.75 of the bandwidth;
- a record with a non-number, too short a record, unequal lengths, an empty stimulus, a band the stimulus does not cover and a stimulus that rails TRK are refused.

| Stimulus (TDC steps rms) | 0.5 | 1 | 2 |
|---|---|---|---|
| bandwidth (MHz) | 2.305 | 2.309 | 2.300 |
| peaking (dB) | 1.123 | 1.161 | 1.103 |

These come from the model on tests/cases/model_tt.json at the normalised G of that file, at one position (0.5), seeds 1 and 2 and 65,536 cycles, as the test runs them. At one position the four seeds spread the peaking by about 0.07 to 0.09 dB at tt, which is the estimate's own noise and the loop's together, so most of the printed peaking spread is noise and not a property of the positions.

The quantised loop reads about 0.3 MHz above the linear figure. In a scratch run at tt (position 0.5, two seeds) it read 2.16 to 2.21 MHz as fitted and 1.92 to 1.94 MHz with the tracking bank's settling taken out (trk_ratio of 9 over 1.07 ns), so the difference goes with that fitted settling, which the linear loop leaves out. The single-tone reading that came before is in the note on the single-tone reading of bandwidth and peaking.

## Cold start, relock and spur

cold_start_us and relock_us call omelock.sequence.cold_start and relock from four starting phases of FREF, the worst taken, and print the cycles spent in each step of the sequence. A run that does not settle prints its own length and NAME_settled = 0. In every sequence, drift in lock included, the TDC takes the code that the bit-true dither copy sets on each falling edge, as the logic drives it, so the narrow gear tracks with the permuted codes and every other mode runs at the idle code.

ref_spur_dbc is the largest tone of the FDIV edge sequence in lock with every random source off, over the four positions and at the same G as the bandwidth, as the sideband (pi f_out a)^2 of an edge tone of amplitude a. It is read once a reference cycle, so a ripple inside a cycle is not counted.

Every band-search and acquisition step arms div30, and the plant then sets the error to the residual of the first realigned FDIV edge. The bench takes that residual from the div30 sweep at the corner (block run realign, the div30 bench's own runs where the store of runs holds them), as a sawtooth from the sweep's least to its greatest first edge. Where that run gives no realigned FDIV edge, no cold start, relock or drift case is run, and those rows fail as not measured. bandwidth_mhz and peaking_db need the G that normalisation leaves, so where no cold start settles the quantised loop's reading is printed only under the names bandwidth_computed_gain_mhz and peaking_computed_gain_db, with G computed as normalisation would land it.

relock_us counts the bias block's start-up as well as the DCO's, since pd turns both off. The plant keeps FDIV stopped for bias_startup_s after pd falls, so an arm raised before then presets a divider without a clock.

## Drift in lock

drift_lock_held comes from omelock.model.drift. A cold start locks at the corner's own temperature and supply, holds 500 cycles, and then the DCO's frequency follows a path from that point to the slowest end of the specification's ranges, across to the fastest end, and back, in 20,000 reference cycles (160 us), with 500 cycles of hold at the end. Lock must stay high throughout, with no cal_fail and the sequencer in tracking. The bench prints drift_lock_held, drift_error_max_ps (the largest |FDIV - FREF| less the TDC offset, up to a loss of lock), the DCO's span over the path, the ACQ steps and PVT steps taken and the ACQ codes visited, and where lock was lost if it was.

The ranges are crossed in about 80 us, some 2 C and 1.5 mV a microsecond. A die's temperature and a regulated supply move thousands of times slower, and the type-II loop's lag grows with the rate, so this rate bounds slower drifts. Twice as fast, 10,000 cycles, lost lock at tt through the loop's lag alone.

The DCO's frequency against temperature and supply is taken as relative, piecewise linear in each and the two added, from five runs of the model bench's code deck at PVT 16, ACQ 16, TRK 8 on the merged extracted DCO at the typical process. They are scratch runs, the header of a tt model bench run with .temp and vdd changed, one ngspice run each (23.7 to 27.8 s of CPU), and their figures are written into omelock/model/drift.py:

| Temperature (C) | Supply (V) | Frequency (MHz) |
|---|---|---|
| 25 | 1.20 | 7647.01 |
| -40 | 1.20 | 7654.91 |
| 125 | 1.20 | 7621.97 |
| 25 | 1.14 | 7653.99 |
| 25 | 1.26 | 7641.10 |

The DCO is slowest hot with the high supply (-30.9 MHz from nominal) and fastest cold with the low supply (+14.9 MHz), 44.9 MHz apart. The same relative change is applied at every corner's fit. The process corners' own sensitivities were not run.

## Design values against the measured gain

Every reset value of the sequencer that depends on the DCO is held to the figures fitted at each corner by omelock.model.margin. The model bench prints each check as margin_NAME and margins_met, and tests/test_model_margin.py runs the same checks on the parameter files that `make model` writes, listing each check that misses. The figures are taken at the lock codes, with G = 1/s and s the drift a reference cycle of one tracking unit in mean TDC steps.

| Setting | Reset | Figure it depends on | Held to |
|---|---|---|---|
| START_GAIN | 18.1875 | G | 0.7 to 2.0 times G |
| GAIN_MIN, GAIN_MAX | 2.0, 64.0 | G | at most G/2, at least 2G |
| ACQ_UNITS | 5.02344 | mean ACQ step over the bank, in tracking units | within 0.25 units |
| DRIFT_UNITS | 6 | largest ACQ step | at least half of it plus one unit, and at most 8 - RAIL_MARGIN |
| RAMP_RATE, UNWIND_RATE, RAIL_MARGIN | 0.14, 0.14, 2 | G, largest ACQ step | the larger rate times G plus half the largest ACQ step at most 8 - RAIL_MARGIN units |
| ALPHA_WIDE | 0.14 | G | a three-step phase error moves TRK by at most 8 - RAIL_MARGIN units |
| type-I acquisition (one ACQ step a TDC step) | | mean ACQ step's drift a cycle over the TDC step | at most 0.7 |
| BAND_WINDOW | 2 | smallest PVT step | half of it drifts at least 2 TDC steps over the window |

The START_GAIN window comes from cold starts with START_GAIN swept from 0.25 to 4 times G (`python3 -m omelock.model.margin --start-gains`, model, parameter files of the schematic). From 0.5 to 2.8 times G every corner settled within 3.7 us with G within 10 % of the G of the central TDC steps, and the window keeps a factor 1.4 inside that. GAIN itself resets to the middle of the measured G, for benches that track by hand. It is not held to a window, since no single value lies within 0.80 to 1.34 of G at every corner, so such a bench writes G. `omelock.model.margin.design_values` gives the centred values from a set of corners.

The reset values now come from the model bench runs on the resized ACQ bank and the 12.6 um tail share (`make -j3 model`, fits of the extracted DCO written to tests/cases/model_tt.json, model_ss.json and model_ff.json), where `python3 -m omelock.model.margin tt ss ff --per-side-ff 0` gives G = 14.98, 20.84 and 11.33 and a mean ACQ step of 5.08, 5.36 and 4.69 units at tt, ss and ff (single steps of 3.53 to 5.84, 3.78 to 6.53 and 2.37 to 5.45), and centres GAIN at 15.3711, START_GAIN at 18.1875 and ACQ_UNITS at 5.02344. The same command asks for a DRIFT_UNITS of 5 from the largest fitted step, 6.53 units at ss, but we keep 6. ACQ toggles in lock on a transition wider than 2 DRIFT_UNITS - 2 units, and the DCO bench on the extracted core measured the widest at 8.31 units at ss (`signoff sim signoff/omelock.toml dco`). Before this, ACQ_UNITS had followed the earlier drawings of the DCO from 4.4 to 5.58 and 5.18. These values were first tried with the single-tone reading, which gave 1.566 dB of peaking at ff for a normalised G only 0.3 % from that of the former values (15.0, 17.5 and 5.18), so the former values stood until the reading held. With the broadband reading of the section Loop the model bench gave, with these values, 2.200, 2.174 and 1.890 MHz (2.111 to 2.200, 2.099 to 2.174 and 1.890 to 1.931 over the readings) and 1.162, 1.184 and 1.248 dB of peaking at tt, ss and ff, cold start 3.528, 3.584 and 3.512 us and relock 0.232, 0.280 and 0.248 us, every model row met (`signoff sim signoff/omelock.toml model --corner C` on commit a6643f0 with these values, 660 to 685 s of CPU a corner with the three corners and a logic bench sharing the machine).

## Extracted DCO

We ran the model bench at tt, ss and ff with the DCO core drawn and extracted (`make layout`, then `signoff sim signoff/omelock.toml model --corner C`, the DCO from its extracted layout and every other block from its schematic, 7.9 to 8.2 minutes of wall each). The drawn DCO as extracted then did not reach 7.5 GHz at any corner, so its cold start and relock could not settle. Its fitted banks still give the gain that the loop must follow.

| Figure (model bench) | tt schematic | tt extracted | ss extracted | ff extracted |
|---|---|---|---|---|
| range (GHz) | 6.83 to 8.29 | 6.48 to 7.35 | 6.33 to 7.26 | 6.59 to 7.38 |
| PVT step, ACQ step at mid code (MHz) | 44.5, 2.80 | 26.0, 1.63 | 27.2, 1.42 | 24.1, 1.61 |
| tracking unit at the lock codes (MHz) | 1.018 | 0.445 | 0.430 | 0.463 |
| TDC step (ps) | 6.96 | 6.96 | 10.34 | 5.66 |
| jitter estimate (ps) | 0.67 | 0.52 | 0.80 | 0.49 |

The tracking unit falls to less than half, so G roughly doubles. To set the design values we made stand-ins of the three fitted tanks with 78 fF of differential capacitance taken off, which centres 7.5 GHz in the tt range (`python3 -m omelock.model.margin --recentre -156 ...`, each labelled as a stand-in, and removed once `make model` had fitted the merged extracted DCO). Fixed capacitance barely moves the gain at 7.5 GHz, as the study below shows, so the stand-ins carry the extracted unit and bank steps. At the lock codes they give G = 13.7, 20.5 and 10.9 and a mean ACQ step of 4.55, 4.85 and 3.93 units at tt, ss and ff, the largest single ACQ step being 12.6 units at ss.

From these, GAIN was set to 15.0, START_GAIN to 17.5, ACQ_UNITS to 4.4 and DRIFT_UNITS to 6 (16.0, 8.0, 3.5 and 5 on the first cut's figures). With those values, on the stand-ins (`python3 -m omelock.model.margin tt_extracted ss_extracted ff_extracted --per-side-ff 0 --loop`, model):

| Figure | tt | ss | ff |
|---|---|---|---|
| cold start, worst of 4 phases (us) | 3.488 | 3.696 | 3.488 |
| relock, worst of 4 phases (us) | 0.096 | 0.144 | 0.152 |
| G after normalisation, against the central-step G | 13.34, 13.58 | 18.32, 19.79 | 10.05, 10.10 |
| bandwidth, quantised loop (MHz) | 7.94 | 4.74 | 6.31 |
| peaking, quantised loop (dB) | 0.82 | 1.24 | 0.62 |
| reference spur (dBc) | -50.6 | -54.7 | -49.5 |

These checks miss, and are listed as misses in tests/test_model_margin.py:
- ACQ_UNITS at ss and ff (errors of -0.46 and +0.47 units), since the mean ACQ step moves by 0.9 units over the corners;
- DRIFT_UNITS at ss (0.28 units short of half the largest step), and a larger value leaves TRK no headroom;
- the ramp headroom at tt (0.11 units short) and ss (4.0 units short, half the largest ACQ step alone fills it);
- the wide gear's three-step kick at ss (8.6 units), which the loop bench meets by stepping two TDC steps there.

The sequences themselves still settled at every corner and phase. Ramp and unwind rates of 0.10 step a cycle cleared the tt ramp headroom but cost 0.86 us of cold start at ss (0.28 us with the ramp alone slowed), in cold starts of omelock.sequence on the stand-ins, so the rates were kept.

## Tank capacitance and bank scale

Before the drawn DCO was extracted we checked how far the design holds when the fitted tank changes (`python3 -m omelock.model.margin --loop`, model, on the parameter files of the schematic from the `make model` run below). Capacitance added on the tank nodes moves the lock codes but hardly the tracking unit at 7.5 GHz, since the total capacitance at the lock frequency stays the same, so G and the loop figures move little.

| Corner, added a side | PVT, ACQ at lock | G after normalisation | Cold start (us) | Relock (us) | Bandwidth (MHz) | Peaking (dB) | Spur (dBc) |
|---|---|---|---|---|---|---|---|
| tt, 0 | 17, 21 | 6.27 | 3.536 | 0.120 | 6.54 | 0.85 | -47.7 |
| tt, 30 fF | 21, 5 | 6.23 | 3.512 | 0.152 | 6.57 | 0.88 | -44.4 |
| tt, 60 fF | 24, 4 | 6.19 | 3.520 | 0.144 | 6.54 | 0.84 | -44.9 |
| ss, 0 | 20, 11 | 8.84 | 3.560 | 0.136 | 6.02 | 0.99 | -47.1 |
| ss, 30 fF | 23, 6 | 8.83 | 3.560 | 0.088 | 5.89 | 1.14 | -47.1 |
| ss, 60 fF | 26, 0 | 8.42 | 3.720 | 0.104 | 5.76 | 1.09 | -47.1 |
| ff, 0 | 17, 2 | 4.67 | 3.504 | 0.168 | 5.95 | 0.60 | -45.4 |
| ff, 30 fF | 19, 20 | 4.72 | 3.504 | 0.152 | 6.05 | 0.63 | -43.9 |
| ff, 60 fF | 22, 24 | 4.73 | 3.528 | 0.160 | 6.07 | 0.60 | -41.9 |

Every design check held in all nine cases. The same command with the banks scaled instead (`--unit-scale`, `--bank-scale`, no added capacitance) gave:
- tracking unit 0.7 to 1.5 times: every cold start and relock settled (3.49 to 3.62 us and 0.10 to 0.17 us). The checks flag ACQ_UNITS once the unit moves by about 10 %, START_GAIN at ss from 0.8 times down and at ff at 1.5 times, GAIN_MIN at ff at 1.5 times, and the ramp headroom at ss from 0.8 times down;
- PVT and ACQ banks 0.8 and 1.25 times: every cold start settled and ACQ_UNITS is flagged. At ss with 0.8 times the lock codes put ACQ on its top rail (PVT 24, ACQ 31), and three of four relocks fell back to a cold start, because recapture moves ACQ from the stored code and cannot pass the rail.

ACQ_UNITS was therefore the first value to follow the extracted figures, and START_GAIN the next if the unit moved by more than about 20 %, as it did.

The loop bench uses only `blocks.Corner` from here. It finds its codes and G from its own DCO search and TDC transfer.

## Results

The figures come from `make -j3 model` at commit 9c04697, the three corners at once, with the model fitted to transistor block runs: the DCO core from its merged extracted layout and every other block from its schematic, the TDC with its reference dither. Its parameter files are tests/cases/model_tt.json, model_ss.json and model_ff.json. Jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter (ps) | at most 1.5 | 0.510 | 0.806 | 0.436 |
| bandwidth, quantised loop (MHz) | 1.5 to 2.5 | 1.79 | 2.30 | 1.86 |
| peaking, quantised loop (dB) | at most 1.5 | 1.33 | 0.82 | 1.20 |
| cold start (us) | at most 5 | 3.536 | 4.144 | 3.504 |
| relock (us) | at most 1 | 0.264 | 0.256 | 0.264 |
| ref_spur (dBc, stretch) | at most -45 | -48.9 | -45.1 | -51.0 |
| drift_lock_held | 1 | 1 | 1 | 1 |

The figures behind them:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock codes (PVT, ACQ) | 13, 5 | 14, 16 | 11, 8 |
| tracking unit (MHz), TDC step (ps) | 0.458, 7.23 | 0.454, 10.06 | 0.449, 5.42 |
| tank fit residual (MHz), capacitance slope (fF a GHz) | 0.133, 9.5 | 0.145, 14.9 | 0.121, 6.3 |
| G from normalisation | 14.68 | 19.71 | 11.39 |
| G against the central-step G, against the mean-step G | +2.0 %, -0.9 % | -4.5 %, -5.1 % | +1.4 %, +0.6 % |
| cold start cycles in the park (64 without a trial) | 64 | 128 | 64 |
| bias start-up (ns) | 51.5 | 63.3 | 38.6 |
| drift: largest phase error (ps), ACQ steps, PVT steps | 16.2, 35, 2 | 20.5, 32, 0 | 17.9, 38, 1 |
| mean and largest ACQ step at the lock codes (units) | 5.18, 7.55 | 5.55, 9.34 | 4.80, 7.35 |
| CPU of the bench (s) | 670 | 652 | 696 |

Of the design checks, these miss (margins_met = 0 at every corner):

- ACQ_UNITS (5.18) is -0.37 units off the mean ACQ step at ss and +0.38 at ff. The mean runs from 4.80 units at ff to 5.55 at ss, more than the 0.5 units that the check's window spans, so no single value meets it.
- The ramp headroom at ss is -1.58 units. At G = 20.8 the rate of 0.14 step a cycle alone asks 2.9 units, and half the largest ACQ step adds 4.7. Slower rates would cost cold start time at every corner, and the centring trial keeps TRK within 3 units of mid-code where it finds codes to do so.
- The wide gear's three-step kick is 6.22 units at tt and 8.72 at ss against 6. ALPHA_WIDE belongs to the loop filter, not to the sequencer's settings.

Two checks were mended by the sequencer's settings against the fits of the CI run of 93acfb5 refitted with the capacitance slope. ACQ_UNITS moved from 5.58 to 5.18, which brought tt within its window (+0.39 units before) and halved the error at ff (+0.78 before). UNWIND_RATE moved from 0.18 to 0.14 step a cycle, which cleared the ramp headroom at tt (-0.35 units before) for 0.02 us of cold start. Earlier results, on the schematic and on the first drawing of the DCO, are in this document's history.

### Broadband reading at tt

The bandwidth and peaking rows of the first table are single-tone readings. With the reading of the section Loop and the dither driven in every sequence, the model bench (`signoff sim signoff/omelock.toml model --corner C`, commit 823357c with these changes, the same extracted DCO and schematic blocks) gave the figures below at tt, against the single-tone reading of the model run in the README's results (`make -j3 model` with the former reset values).

| Figure (model, tt) | single-tone reading | broadband reading |
|---|---|---|
| bandwidth_mhz, worst of the readings | 1.640 | 2.219 |
| bandwidth_min_mhz to bandwidth_max_mhz | not recorded | 2.150 to 2.219 over 16 readings |
| peaking_db, worst of the readings | 1.255 | 1.150 |
| peaking_min_db to peaking_max_db | not recorded | 1.083 to 1.150 |
| G from normalisation, linear figures at that G | not recorded | 14.38, 1.893 MHz and 1.075 dB |
| cold start, relock (us) | 3.544, 0.232 | 3.544, 0.232 |
| drift: largest phase error (ps), lock held | not recorded, 1 | 15.1, 1 |
| CPU of the bench (s, model_cpu_s) | not recorded | 597 |

The reading takes about 200 s of those 597 (204 s in a run of the reading alone at tt), in four processes, and about 50 s of its wall.

The same bench at ss and ff:

| Figure (model) | ss | ff |
|---|---|---|
| bandwidth_mhz, worst of the readings (single tone before) | 2.172 (2.289) | 1.882 (1.791) |
| bandwidth_min_mhz to bandwidth_max_mhz | 2.087 to 2.172 | 1.882 to 1.932 |
| peaking_db, worst of the readings (single tone before) | 1.195 (0.800) | 1.232 (1.454) |
| peaking_min_db to peaking_max_db | 1.100 to 1.195 | 1.192 to 1.232 |
| cold start, relock (us) | 3.584, 0.280 | 3.520, 0.248 |
| drift: largest phase error (ps), lock held | 18.4, 1 | 21.4, 1 |
| CPU of the bench (s, model_cpu_s) | 518 | 533 |

Every model row is met at the three corners with the new reading.

## Not covered

- div30's edge jitter is assumed to be sqrt(2) times the c2c's. A measured figure would need .noise of div30 at its switching point with the slew of a run that gives an FDIV edge at that corner.
- The drift case takes the DCO's temperature and supply sensitivity at the typical process for every corner.
- What happens inside the first 0.8 ns after a bank code change (the drivers' edges coupling into the tank) is not in the plant.
- The TDC's own device noise is not modelled; its input noise in the plant is div30's edge jitter.
- The spur is read once a reference cycle, so a ripple inside a cycle is not counted.
