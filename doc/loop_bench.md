# Closed-loop bench

The loop bench (`python3 -m omelock.loop`, bench "loop") closes the PLL at one corner and prints whether it holds lock. A settling run of the whole loop on transistors would take far more than the bench's budget: the top level holds about 1,700 PSP devices at about 70 ms of CPU a time step, and a settled lock needs about 100 reference cycles. We therefore use two runs, and each figure names its run. The first two steps are block runs that set up the loop, and they run side by side, as do the two loop runs after them.

## Steps

1. **DCO search.** The deck is the top level less its reference path (retime, div30, TDC and their wires), cut out of cells/omelock.spice when the bench runs, so the bias block, bank drivers, DCO, div2 and all ten c2c load each other exactly as in the top level, and the lane outputs carry the same sampler fixtures as in the transistor run. A search over PVT at mid ACQ and then over ACQ, both at TRK 8, finds the stored codes nearest 7.5 GHz, and runs at TRK 0 and 16 with the run at TRK 8 give a quadratic fit of frequency against the tracking units. Each run kicks the tank 100 mV apart and measures the mean period of the tank from 2.5 to 5 ns, with trap at 50 steps a DCO cycle. The search is described below.
2. **TDC transfer.** The TDC module's own transfer run (omelock.tdc.transfer) drives the TDC cell as the top level does, FREF through kit inverters and FDIV through a copy of div30's output stage, each with the top level's wire, and gives the step dt and the boundary between 16 and 17 ones.
3. **Gain word.** G = dt / s, set where gain normalisation would land it. s is the phase drift a reference cycle that one tracking unit causes, with the unit taken as the slope of the tracking fit at TRK 8, and dt is the mean step of TDC stages 8 to 24 from the transfer run, the part of the line that the normalisation ramps cross (see the design note on the gain word).
4. **Settling run** (behavioural oscillator and dividers). A B-source integrates the frequency error of the fitted DCO into the delay of FDIV, in ps, and shapes FDIV through two kit inverters. The TDC is the transistor cell, the logic is co-simulated through d_cosim and Verilator, and FREF comes through kit inverters. The logic is written with G, I = 0, the stored codes and the transistor run's ALPHA_WIDE, then tracks in the wide gear and shifts to the narrow gear after 40 cycles. FDIV starts one phase step late (below). The run lasts 104 reference cycles.
5. **Ten cycles on transistors.** The whole top level (cells/omelock.spice) with sixteen lane sampler fixtures and the co-simulated logic, described below.

## DCO search

The oscillator runs go in rounds of up to three side by side, each on one ngspice thread. A round waits for all of its runs. For each bank the first round takes codes 0, 16 and 31 (for ACQ, code 16 is already known from the PVT search). Each later round fits 1/f^2, which is linear in the bank's capacitance, between the highest code measured at or below the target and the lowest above it. It runs the two codes on either side of the predicted crossing and the neighbour on the side the prediction leans to, and it stops once a code at or below the target and the code above it are both measured. The last round runs TRK 0 and 16 at the found codes.

The codes are the same as those of a binary search of each bank followed by the choice of the nearer of the two codes around the target, for any table that rises with the code. A unit test compares both on 120 synthetic tables with 14 targets each, including strongly curved tables, tables with equal neighbours and targets beyond either end. A measured table that does not rise with the code stops the bench. In the unit test, on banks with 1/f^2 linear in the code, the search takes at most five rounds and 13 runs, where the binary search ran 13 to 15 in series.

## Transistor run

The stored codes and TRK 8 are on the bank inputs at the operating point, so the switch nodes of the banks start settled. d_cosim leaves its outputs low through the operating point, so each bank bit passes a gate that a hold line from a d_source forces to the stored level until the logic's own registers hold the same codes (see the design note on stored codes at the operating point). pd is low throughout and reaches the IP through its own bridge at the supply. The tank is kicked 100 mV apart.

The logic's three dither bits reach the TDC's dth pins through the same output bridges as the bank bits, in both loop runs. The dither sweeps only in the narrow gear, so the transistor run, which stays in the wide gear, holds the idle code 4 throughout, as the TDC transfer run does. The co-simulated logic brings out the dither bits in place of cal_fail, which neither run reads.

FREF comes from a co-simulated source (benches/fref_source.sv, compiled by `make cosim` with Icarus) through two kit inverters on the bench supply. It gives these edges:

| Edge | Time | Use |
|---|---|---|
| 0 to 2 | 1, 2, 3 ns | G, PVT and ACQ written, on 0.5 ns pulses |
| 3 | 7 ns | CTRL with the arm pulse (hold mode); FREF runs at 125 MHz from here |
| 4 | 15 ns | ALPHA_WIDE written; div30 realigns on this edge |
| 5 | 23 ns | INTEG written (see below); a realigned FDIV edge meets it, and its word is not used |
| 6 | 31 ns | the next FDIV edge, from which the tracked edges are timed; its word is not used |
| 7 to 16 | from that FDIV edge | tracked edges, see below |

FREF runs at 125 MHz from the arming edge on, so the arming cycle is a whole FREF period, as with a steady reference. The arming edge comes 3.5 ns after the last short pulse falls: div30's trigger follows a FREF fall through three synchroniser stages, and with the arming edge at 4 ns its fall after the 3.5 ns pulse came after arm rose at tt and ff, so en was set on it and the request lasted only until the arming edge reached the trigger; at ff that short request gave no realigned FDIV edge in the window (a loop bench run at tt and ff of div30 attempt 17 before this change, extracted DCO). Now en is set on the arming cycle's own FREF fall and div30 realigns on edge 4.

The source takes the first FDIV rising edge within 2 ns of edge 5 as the realigned one, and places the tracked edges n = 1 to 10 at the FDIV edge after it plus n periods plus the phase step, less the delay of its own inverters, which it times on the edges before. The first edge out of the preset is not used as the base, because at ss it came 16.7 ps off the divider's steady train (see the design note on the first realigned edge). The run starts in lock. The nearest ACQ code leaves the DCO up to half an ACQ step off 7.5 GHz at TRK 8, which is three to four tracking units on the extracted DCO. The bench therefore solves the tracking fit for the code at which the DCO meets 7.5 GHz (trk_lock) and writes I on edge 5, while the logic holds, with the value that puts TRK at that code on the first update. Without it the stored codes' own frequency error adds to the phase step (see the note on starting the loop bench in lock).

The phase step is three measured TDC steps, beyond the lock window of two steps. Its sign is chosen so that the kick heads for the rail further from trk_lock: with trk_lock at 8 or above FREF comes late and FDIV reads early, and below 8 FREF comes early. Where the wide gear's proportional kick at the written G would bring TRK from trk_lock within two units of that rail, the bench writes a smaller ALPHA_WIDE on edge 4 (alpha_wide). The kick is budgeted for four steps, because the TDC's offset as the top level drives it and the half step of the mid-rise word add to the phase step (see the note on the loop bench's step and the tracking rail). The words of the first two tracked edges are both taken before the first correction reaches the phase, so I grows once by RHO_WIDE times the word before the kick peaks, and the budget carries that term too. ALPHA_WIDE is then (room / (4 G) - RHO_WIDE) rounded down, with room the distance from trk_lock to two units short of the rail. The extracted DCO's tracking unit is less than half the schematic's (0.445 against 1.018 MHz at tt, model bench, extracted layout and schematic), so G roughly doubles, and the logic's own ALPHA_WIDE of 0.14 would bring TRK within two units of a rail wherever G is above 14.3. The settling run writes the same ALPHA_WIDE before it starts tracking. The wide gear is written on edge 7, so TRK first moves on the word of edge 7 and is in force from edge 8. The run ends a quarter period after edge 16, at about 113 ns.

A transistor run is locked (transistor_locked = 1) only when all of these hold:
- codes_held: the PVT and ACQ pins show the stored codes from the operating point to the end;
- start_ok: the first tracked error is the step within one TDC step;
- count_ok: every FDIV period in the tracked window holds exactly 30 rising edges of the I clock;
- trk_on_rail = 0: TRK never reads 0 or 16 in the tracked window;
- ends_locked: the last error, less the TDC offset of this run, is within the lock detector's window of two TDC steps.

power_mw is the mean vdd current times vdd over the last four tracked cycles (the IP's supply only; the FREF drivers and lane samplers are on a bench supply). It is printed only when those cycles lie inside the lock window and TRK is off its rails.

## Model comparison

The replay starts the phase-domain loop from the first tracked error of the transistor run and steps it once a reference cycle: the bit-true copy of the logic (omelock.loopfilter) in the wide gear with the same G, ALPHA_WIDE and preset I, a staircase TDC with the measured step and the offset of this run, and a DCO whose frequency at TRK 8 is the one measured from the I clock in this run between the realignment and the first tracked edge, with the fitted tracking gain about it. model_error_pct is the rms difference of the per-cycle FDIV - FREF error between the transistor run and the replay over the ten tracked cycles, as a percentage of the step. It is not printed when TRK touches a rail, so the row then fails.

## TDC offset in the loop

Both loop runs read the TDC word as the logic samples it, just before each FREF falling edge. Each pair of pin error and word places the boundary between 16 and 17 ones at the error less (ones - 16.5) steps, and the mean over the unsaturated pairs is the offset as that run drives the TDC. The settling run takes it over its last 32 cycles, the transistor run over its ten tracked cycles.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| locked | both | 1 when settle_locked and transistor_locked are both 1 |
| settle_locked | settling | the logic's lock output asserted and stayed high for at least 16 cycles to the end of the run |
| settle_lock_us | settling | time of the last rise of lock |
| settle_error_mean_ps, settle_error_rms_ps | settling | FDIV - FREF at the TDC pins over the last 32 cycles |
| settle_tdc_offset_ps, settle_error_less_offset_ps | settling | the TDC offset as this run drives it, and the settled error less it |
| transistor_locked, codes_held, start_ok, count_ok, trk_on_rail, ends_locked | transistors | see above |
| first_error_ps, last_error_ps, step_ps | transistors | pin errors at the first and last tracked edge, and the intended step |
| tdc_offset_ps, last_error_less_offset_ps | transistors | the TDC offset in this run, and the last error less it |
| cycleN_error_ps, cycleN_ones, cycleN_trk | transistors | per tracked cycle: pin error, TDC word and TRK in force after the edge |
| dco_f_preset_ghz | transistors | DCO frequency at the stored codes and TRK 8, from the I clock |
| realigned_error_ps | transistors | FDIV - FREF at edge 5, the first realigned FDIV edge |
| power_mw | transistors | supply power in lock |
| model_error_pct | transistors and model | see the model comparison |
| dco_pvt, dco_acq, dco_f_mid_ghz, dco_trk_unit_mhz | DCO search | stored codes, frequency and tracking unit at TRK 8 |
| tdc_step_ps, tdc_central_step_ps, tdc_transfer_offset_ps | TDC transfer | least-squares step, mean step of stages 8 to 24, and 16/17 boundary |
| gain, step_steps, alpha_wide | | G written to the logic, the phase step in TDC steps, and the ALPHA_WIDE written for both loop runs |
| trk_lock | DCO search | tracking units, fractional, at which the fit meets 7.5 GHz |
| dco_runs, dco_rounds, dco_wall_s | DCO search | oscillator runs, rounds and wall seconds of the search with its tracking runs |
| dco_cpu_s, tdc_cpu_s, settle_cpu_s, transistor_cpu_s | each run | CPU time of the ngspice runs |

The co-simulated logic's power is not in power_mw; the flow will report it.

## Step control

ngspice lowers trtol to 1 whenever XSPICE devices are present. The transistor run restores the default with `set xtrtol=7` and keeps a ceiling of 50 steps a DCO cycle, which is also the step of the DCO search, so the frequency error of trap is the same in both. The settling run keeps trtol at 1, because with the default the solver steps across the behavioural FDIV edge (see the design note on the behavioural FDIV edge).

## Results

### Start in lock at three corners, extracted DCO

One run of `signoff sim signoff/omelock.toml loop -j 3 --out /work/scratch/loop10` on 9338862 with the start in lock and the DCO search in rounds, from a scratch copy of the working tree. The DCO is its extracted layout and every other block is its schematic. The machine ran at a load of 6 to 17 on 8 cores, and the bench took 90 minutes of wall.

| Figure | tt | ss | ff |
|---|---|---|---|
| dco_pvt, dco_acq, trk_lock | 12, 20, 10.05 | 14, 16, 9.24 | 10, 24, 5.72 |
| gain, alpha_wide | 15.75, 0.1238 | 21.70, 0.0794 | 12.28, 0.1400 |
| settle_locked, settle_lock_us | 1, 0.668 | 1, 0.676 | 1, 0.580 |
| transistor_locked, locked | 1, 1 | 1, 1 | 1, 1 |
| trk_min, trk_max | 3, 8 | 2, 8 | 7, 11 |
| model_error_pct | 11.57 | 11.33 | 4.79 |
| power_mw | 69.55 | not printed | 82.85 |
| DCO search: runs, rounds, wall s | 13, 5, 911 | 13, 5, 909 | 13, 5, 922 |
| CPU s: DCO search, TDC transfer, settling, transistor | 964, 439, 1399, 3917 | 947, 381, 1370, 3855 | 979, 449, 1417, 4099 |

At ss power_mw was left out because not all of the last five tracked errors lay inside the lock window. The lock_corners attempts record gives the per-run errors and offsets. The results below come from earlier versions of the bench.

### Earlier runs, schematic

Runs of `signoff sim signoff/omelock.toml loop --corner C`, schematic (transistors), one corner at a time beside other benches. tt ran at commit 0e8e684, ss at 88d0e74 and ff at 16da97d, all three with the tracked edges timed from the first realigned FDIV edge, before the change to the edge after it.

| Figure | tt | ss | ff |
|---|---|---|---|
| dco_pvt, dco_acq | 17, 21 | 20, 10 | 16, 18 |
| dco_trk_unit_mhz | 1.003 | 1.041 | 1.021 |
| tdc_step_ps, tdc_transfer_offset_ps | 6.92, -2.44 | 9.94, -5.06 | 5.45, -2.53 |
| gain | 6.47 | 8.95 | 5.00 |
| settle_lock_us | 0.620 | 0.628 | 0.620 |
| settle_error_mean_ps, settle_tdc_offset_ps | -13.39, -13.33 | -19.47, -18.27 | -10.50, -10.01 |
| settle_error_less_offset_ps | -0.05 | -1.20 | -0.48 |
| first_error_ps (step_ps) | -19.58 (-20.75) | -46.23 (-29.82) | no tracked edge |
| last_error_ps, tdc_offset_ps | -7.18, -1.04 | -23.87, -14.01 | |
| trk_min, trk_max | 5, 8 | 3, 8 | |
| dco_f_preset_ghz | 7.5005 | 7.5003 | |
| transistor_locked, locked | 1, 1 | 0, 0 (start_ok 0) | no value |
| model_error_pct | 0.62 | 37.1 | no value |
| power_mw | 68.1 | not in lock | no value |
| CPU s: DCO search, TDC transfer, settling, transistor | 418, 220, 937, 2225 | 414, 160, 845, 1915 | 313, 163, 842, run failed |

At ss the first realigned FDIV edge came 16.7 ps off the divider's steady train, hence the change of base edge (see the design note on the first realigned edge), and the FDIV edge wanders by several ps a period (see the note on FDIV edge wander at ss). At ff div30 did not realign in the loop deck: FDIV kept its free-running phase, 4.4 ns from FREF edge 5, so the source found no realigned edge and the run printed no transistor figures.

### Extracted DCO at tt

One run of `make loop CORNER=tt` after `make layout`, with the DCO core from its extracted layout and every other block from its schematic, and the loop logic and bench of this version. The DCO drawing is the one whose top frequency the DCO's attempts record gives as 7.565 GHz at tt. ss and ff were not run on it.

| Figure | tt, extracted DCO |
|---|---|
| dco_pvt, dco_acq, dco_f_mid_ghz | 30, 23, 7.4996 |
| dco_trk_unit_mhz (at TRK 8) | 0.416 |
| tdc_step_ps, tdc_central_step_ps | 6.92, 6.87 |
| gain, step_steps | 15.51, 2 |
| settle_lock_us, settle_error_less_offset_ps | 0.612, 0.76 |
| first_error_ps (step_ps), last_error_ps, tdc_offset_ps | -12.73 (-13.84), -5.22, 0.96 |
| trk_min, trk_max | 2, 8 |
| transistor_locked, locked | 1, 1 |
| model_error_pct | 24.2 |
| power_mw | not printed |
| CPU s: DCO search, TDC transfer, settling, transistor | 655, 170, 584, 2470 (41,395 steps) |

Lock holds on both runs. The step of two TDC steps took TRK from 8 down to 2, and the edge returned from -15.5 ps to -5.2 ps over the ten cycles, which is slower than the replay, so model_error_pct misses its 20 %. At cycle 5 the error less the TDC's offset was still 14.5 ps, just outside the lock window of two steps (13.8 ps), so the bench left power_mw out. The supply power over the last 32 ns of the run, read from the same waveform outside the bench, is 68.0 mW. The whole bench took 53 minutes of wall.

### Three-step phase step at tt

One run of `signoff sim signoff/omelock.toml loop --corner tt` with the TDC reference dither and the three-step phase step, with ALPHA_WIDE at 2 / G (0.127 for G = 15.75). The DCO is the schematic.

| Figure | tt |
|---|---|
| settle_locked, settle_lock_us, settle_held_cycles | 1, 0.66, 21 |
| settle_error_mean_ps, settle_tdc_offset_ps, settle_error_less_offset_ps | -11.2, -9.6, -1.7 |
| step_ps, first_error_ps, last_error_ps, tdc_offset_ps | -21.2, -18.7, 12.2, 7.27 |
| trk_min, trk_max, trk_on_rail | 0, 8, 1 |
| transistor_locked, locked | 0, 0 |
| model_error_pct, power_mw | not printed |
| CPU s: TDC transfer with dither, DCO search, settling, transistor | 313, 444, 779, 2240 |

The settling run locked with the dither sweeping in the narrow gear. The transistor run took TRK to 0 on cycle 3, so lock_tt failed and model_error_pct was not printed. The bench now budgets the wide gear's kick for four steps. That change has not been run on transistors.

The loop bench was also started at ss and ff with the same ALPHA_WIDE rule. Their settling runs ended, and we read them outside the bench with its own settle_figures; the transistor runs were stopped at 38 ns (ss) and 36 ns (ff) of about 110 ns, because they could not end in the time we had and they used the kick that railed at tt.

| Figure (settling run) | ss | ff |
|---|---|---|
| settle_locked, settle_lock_us, settle_held_cycles | 1, 0.676, 19 | 1, 0.58, 31 |
| settle_error_mean_ps, settle_error_rms_ps | -18.8, 2.06 | -10.9, 1.42 |
| settle_tdc_offset_ps, settle_error_less_offset_ps | -14.4, -4.4 | -7.9, -3.1 |
| TDC transfer: step (fit), offset | 9.84, -1.05 | 5.45, -0.37 |
