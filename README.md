# Omelock

Omelock is a quadrature clock IP for a four-lane 15 Gb/s serial receiver on IHP SG13G2 (1.2 V CMOS). It is an all-digital PLL: an LC DCO locks at 7.5 GHz to a 125 MHz reference, a CML divide-by-two makes 3.75 GHz I and Q clocks, and CML-to-CMOS buffers drive the quarter-rate samplers of four lanes. The DCO has three capacitor banks that the logic steps in turn: a 5-bit PVT bank, a 5-bit acquisition bank and a 16-unit tracking bank under a type-II loop filter. A vernier TDC measures the divided clock against the reference, and the logic runs on the reference clock. After a start command the logic calibrates by itself: it searches the PVT band, acquires with the acquisition bank, normalises the loop gain by a forced phase ramp, and tracks in two gears, and it relocks from stored codes after a lane power-down. The DCO core is drawn and extracted, and every DCO, model and loop figure comes from its extracted netlist.

```
 FREF 125 MHz --+------------------------------------------+ clk
                |                                          v
                |   +--------+ fs0..fs3, sel     +------------------+ PVT[4:0] ACQ[4:0] TRK[15:0]
                +-->| retime |-------+           |      logic       |---------------------------+
                |   +--------+       |    arm    | (sequencer, loop |<--+ TDC word                |
                |    ^ ph0..ph3      v   +-------| filter, dither,  |---)-- dither[2:0] to tdc    |
                |    |          +---------+      | registers)       |   |                         v
                v    +----------|  div30  |      +------------------+   |      coil  +-------------+
            +-------+           | 4 phases|<-- I, Ib (CMOS)             |      (pi)--|     dco     |
            |  tdc  |<-- FDIV --| + TSPC  |                             |            |   7.5 GHz   |
            +-------+           +---------+                             |            +-------------+
                |                                                       |                   | AC-coupled
                +-------------------------------------------------------+                   v
                                                                                     +-------------+
                          c2c x10 (5 on I, 5 on Q) <------------- I, Q 3.75 GHz -----|    div2     |
                          8 to lane samplers, 1 to div30, 1 spare on Q               |    (CML)    |
                                                                                     +-------------+
 bias (beta multiplier): tail currents of dco, div2 and c2c
```

## Results

Every row comes from CI12, the clean-clone CI run of 4e89041 (`bash .ci/run`, CI=true, empty HOME), which holds the product of this tree; later commits changed documents, the pending list, one unused import and two comments. CI12 took 4,883 s of wall and ended "SIGNOFF OPEN omelock" (spec 30 of 36, faults 3 of 3) and "SIGNOFF OPEN dco" (faults 1 of 1) with exit 0. Every failed row is on the pending list. doc/datasheet.md was made by CI12's own `make datasheet`. div30 is attempt 17 of the realignment attempts record: it releases on four half-rate phases after three synchroniser stages. The model bench takes the realignment residual from the div30 bench's own sweep at each corner, shared through the store of runs (CI wall time note); against CI11, whose model bench read it from ten single realignments, only the model rows moved.

"Extracted DCO" means transistors with the DCO core as drawn and extracted (build/extracted/dco_merged.spice) and every other block as its schematic with junction areas and estimated wire loads. "Model" means the phase-domain model fitted to the transistor block runs of the same corner in the same run, the extracted DCO among them. "Transistors" means every block of the bench as its schematic. Corners: tt is 1.2 V and 25 C, ss is 1.14 V and 125 C, ff is 1.26 V and -40 C. A range is the mean +- 3 sigma of the mismatch samples. "Listed" means the row stands in `signoff/pending` with its reason and best figure.

| Row | Limit | tt | ss | ff | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| lock_tt (closed loop on transistors) | 1 | 1 | | | extracted DCO, loop bench | CI12 | met |
| lock_corners | 1 | 1 | 1 | 1 | extracted DCO, loop bench | CI12 | met |
| model_agreement (%) | at most 20 | 1.90 | 1.52 | 15.10 | model against extracted DCO, loop bench | CI12 | met |
| power (mW), in lock | at most 100 | 68.62 | | | extracted DCO, loop bench | CI12 | met |
| jitter (ps rms, 10 kHz to 62.5 MHz) | at most 1.5 (stretch 1.2) | 0.500 | 0.686 | 0.388 | model (estimate from device noise) | CI12 | met, stretch met |
| bandwidth (MHz), quantised loop in lock with the dither after gain normalisation, worst of 16 broadband readings | 1.5 to 2.5 | 2.231 | 2.145 | 2.104 | model | CI12 | met |
| peaking (dB), worst of the same readings | at most 1.5 | 1.170 | 1.177 | 1.166 | model | CI12 | met |
| cold_start (us), with the realignment residual of the div30 bench's sweep at the corner (-29.7 to 127.7, 77.5 to 275.8 and -78.7 to 99.0 ps) | at most 5 | 3.528 | 4.080 | 4.000 | model | CI12 | met |
| relock (us), with the same residual | at most 1 | 0.272 | 0.264 | 0.296 | model | CI12 | met |
| drift_in_lock (own row, lock held) | 1 | 1 | 1 | 1 | model | CI12 | met |
| realigned_cold_start, realigned_relock (own rows, settled with the measured residual) | 1 | 1, 1 | 1, 1 | 1, 1 | model | CI12 | met |
| ref_spur (dBc, stretch) | at most -45 | -50.02 | -48.44 | -54.18 | model | CI12 | met |
| logic_bench (failures) | 0 | 0 | | | RTL in Icarus around the model | CI12 | met |
| logic_setup_slack (ns) | at least 0 | not measured in CI (flow time-out); -19.12 at slow in a synthesis-only timing of the present RTL | | | OpenROAD flow, worse of slow and fast | RTL area note | missed, listed |
| logic_hold_slack (ns), logic_violations | at least 0, 0 | not measured on a routed block (flow time-out in CI; 0.080 ns hold and no violation after global routing in the CI run of b867530, on the former RTL) | | | OpenROAD flow | CI12 | listed |
| iq_spacing (deg) | 87 to 93 | missed: 79.29 to 98.89 | missed: 47.14 to 128.3 (29 samples) | missed: 80.75 to 97.49 | transistors, div2 bench | CI12 (mean +- 3 sigma from the samples' post logs: ss sample 28 printed no figure, so signoff gives the row no statistic) | missed, listed |
| dco_low (GHz) | at most 7.32 | 7.098 | 6.979 | 7.200 | extracted DCO | CI12 | met |
| dco_high (GHz) | at least 7.68 | 8.442 | 8.434 | 8.426 | extracted DCO | CI12 | met (dco_high_drawn listed until div2 and bias are drawn) |
| acq_overlap | at least 1.2 | 1.498 | 1.419 | 1.531 | extracted DCO | CI12 | met |
| track_overlap | at least 1.2 | 2.562 | 1.927 | 2.789 | extracted DCO | CI12 | met |
| acq_transition (own row, tracking units) | at most 10 | 6.25 | 8.31 | 5.74 | extracted DCO | CI12 | met |
| tdc_step (ps) | at most 12 | 7.111 | 9.846 | 5.565 | transistors, TDC bench | CI12 | met |
| tdc_dither_span (own row, steps) | 0.85 to 1.05 | 1.01 | 0.947 | 1.01 | transistors, TDC bench | CI12 | met |
| tdc_far_sign (own row) | 1 | 1 | 1 | 1 | transistors | CI12 | met |
| dco_settle (own row, tracking units) | at most 1 | 0.120 | 0.767 | 0.082 | extracted DCO | CI12 | met |
| dco_vgs (own row, V) | at most 1.65 | 1.519 | 1.463 | 1.584 | extracted DCO | CI12 | met |
| startup_margin (own row) | at least 3 | 3.617 | 3.074 | 4.124 | extracted DCO | CI12 | met |
| bias_phase_margin (own row, deg) | at least 45 | 76.3 | 85.1 | 66.3 | transistors, bias bench | CI12 | met |
| dco_vgs_hot (own row, V, ff at 125 C) | at most 1.65 | | | 1.595 | extracted DCO | CI12 | met |
| realign_first_edge (own row, ps) | at most 133.3 | 127.7 | missed: 275.8 (residual 77.5 to 275.8) | 99.0 | transistors, div30 bench | CI12 | met at tt and ff, missed at ss, listed |
| realign_count, realign_duty (%), div30_illegal_recovery (own rows) | 1, 45 to 55, at most 46 | 1, 50.79, 46 | 1, 50.20, missed: 47 | 1, 50.58, 46 | transistors, div30 bench | CI12 | met, except div30_illegal_recovery at ss (listed) |
| power_down_current (own row, uA) | at most 50 | 0.550 | 8.30 | 0.502 | transistors, power-down bench | CI12 | met (the c2c parks outb high; div30's TSPC nodes are not parked, review case RV6-3, listed) |

Four faults of the specification's kinds are in place: two in circuits (one moves a model row), one in the logic and one in the layout. In CI12 the faults check caught all three of signoff/omelock.toml ("PASS faults 3 of 3", 463 s; the rerun of the model bench made only the TDC runs that its patch changes and took every other run from the store of runs) and the missing contact of signoff/dco.toml ("PASS faults 1 of 1", 103 s).

| Fault | Deliberate slip | Row it must fail | Last run on a patched copy |
|---|---|---|---|
| tdc_fast_line | the TDC's fast-line cell sized like the slow one | tdc_step | faults check of CI12: caught |
| tdc_delay_length | every device of the slow-line cell at twice its length | jitter (model) | faults check of CI12: caught |
| loop_filter_sign | the loop filter's integral path subtracts rho e in tracking (rewritten for the restructured filter) | logic_bench | faults check of CI12: caught |
| dco_missing_contact | one Via2 missing on a PVT4 switch gate | LVS of signoff/dco.toml | signoff run of signoff/dco.toml in CI12: caught |

- Loop bench: the ten transistor cycles start in lock. The bench solves its tracking fit for the code at which the DCO meets 7.5 GHz, writes I for that code while the logic holds, and steps the phase by three TDC steps toward the rail further from it (doc/loop_bench.md). Both loop runs locked at tt, ss and ff in CI12. The bench's reference source times its tracked edges from the first realigned FDIV edge, so the realignment's residual does not reach its rows; the run prints it as realigned_error_ps (65.1, 110.4 and 32.1 ps at tt, ss and ff in CI12, as in CI11, each inside the div30 bench's range of its corner).
- Model: jitter is an estimate from device noise through the model, with the reference taken as an assumed typical crystal oscillator. Bandwidth and peaking are the worst of 16 readings of the quantised loop with its dither under broadband FREF phase noise of one TDC step rms (review case R7-3), read with the G that the slowest cold start's normalisation leaves.
- Cold start and relock: every band-search and acquisition step arms div30, and the model bench takes the first realigned FDIV edge's residual from the div30 bench's sweep at each corner (-29.7 to 127.7, 77.5 to 275.8 and -78.7 to 99.0 ps at tt, ss and ff in CI12). With it every model row is met at every corner. In CI11 the model bench read the residual from ten single realignments of its own (-72.7 to 149.9, 55.9 to 280.6 and -100.9 to 121.2 ps) and met every model row too. div30 is attempt 17 of the realignment attempts record: its trigger waits for a third synchroniser stage, so the retime block's select code settles before the request falls. With attempt 16, in CI8, the code settled after the trigger at one FREF phase at ss, the release clock mux lost an edge and the loop bench's first realigned edge came 578.9 ps from FREF (the note on the select switch at ss).
- The drawn DCO's configuration (signoff/dco.toml) in CI12: DRC (zero errors), LVS, extraction and the missing-contact fault passed. Its one row's bench now runs the DCO bench's top-code hold run alone. Its spec stays open on dco_high_drawn, whose figure is met (8.426 GHz at least) but whose bench holds div2 and bias, which are not drawn. Verdict: "SIGNOFF OPEN dco (not signed off)".

The design notes (doc/notes/) give more figures of each block with the runs that made them, doc/loop_bench.md the loop bench, doc/model.md the model, and doc/sequencer.md and doc/registers.md the logic. Every row not met, and every part of the specification not built yet, is listed in `signoff/pending`.

## Layout

The DCO core is the one drawn block. layout/dco.py, a short klayout.db script on the kit's PCells, draws the cross-coupled pair, the tail mirror, the PVT and ACQ banks with their switches, local buffers and bias devices, and the sixteen tracking units, mirrored about the tank's axis. The coil stays a pi model outside the cell, and outp, outn and vdd (its centre tap) are pins.

![DCO core layout](doc/layout_dco.png)

`make layout` draws build/gds/dco.gds, extracts it with `signoff extract` (Magic, capacitance only) and writes build/extracted/dco_merged.spice, in which layout/merge.py has written Magic's fingers back as the kit's multi-finger devices. Both sign-off configurations simulate that netlist for the DCO, so every DCO, model and loop figure comes from the extracted core. The kit's model gives separate fingers about 45 % more drain capacitance than one device with the same fingers, and the netlist with one device a finger tops out near 7.5 GHz and costs five times the CPU; doc/notes/layout-finger-form.md gives the comparison, and the question stays open in the pending list. signoff/dco.toml (kind analog) holds the drawn core to zero DRC errors, an LVS match and its own row, dco_high_drawn. A planted missing via in a PVT switch's gate (tests/faults/dco_missing_contact.patch) is caught by LVS. The PNG comes from `make layout-png`.

The extraction put 71 fF of wiring on each tank node against the 10 fF that the schematic had estimated, most of it inside the pair, and about 2.6 fF on each tracking unit's MIM node. The fixed MIM was removed, and the tracking unit fell from about 1.0 MHz to 0.44 MHz, so the sequencer's reset values (G, start gain, ACQ units) were set again from the extracted gain. On the extracted core the ACQ bank's widest transition reached 11.1 tracking units at ss, over twice the 6-unit threshold at which ACQ steps in lock, so bits 1 to 4 were resized, MIM and switch together, to a few per cent under binary (note on the ACQ transitions). The own row acq_transition holds the widest transition to 10 units. doc/notes/dco-extracted.md compares the extracted core with its schematic at tt, ss and ff.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges: ss at -40 C and 1.14 V, ff at 125 C and 1.14 V, ff transistors with the slow passives, and ss transistors with the fast ones (crossings/crossings.toml, `make crossings`, which now takes the DCO as drawn and extracted). doc/crossings.md holds every run and its figures. Two thirds of the DCO's tail come from a VGS over R reference in the bias block, whose loop now has a zero resistor for its phase margin (own row bias_phase_margin). The pair sees its largest voltage at ss, 1.26 V and 125 C with the fast passives, a fifth point of crossings/crossings.toml (ss_fast_1v26) where `make crossings` runs the DCO bench alone. With the VGS over R share of the tail at 12.6 um the pair sees 1.641 V there against the 1.65 V rating, with a start-up margin of 3.07 at the CI ss corner (DCO crossing attempts, attempt 4). On the resized ACQ bank the DCO bench meets its rows at every crossing except the settling at ss with the fast passives and 1.14 V, 1.010 tracking units against 1, which is listed. At ss, 1.14 V and -40 C the lane buffers give no clock (listed). The TDC bench there, and div30's present release path at the crossings, are listed in `signoff/pending` too.

## Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog 13, KLayout, Magic and netgen, Python 3.11, and `signoff`, the project's sign-off tool, which must be on the PATH. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

On a fresh machine, the main job (install, the drawn DCO, build, tests and the whole sign-off run of both configurations, signoff/omelock.toml and signoff/dco.toml) is:

```
bash .ci/run
```

The tests alone (measurement code, the model, the bit-true logic against the RTL in Icarus, and the co-simulation library in ngspice) install their Python packages first:

```
make test
```

While designing, one bench runs at one corner with `signoff sim signoff/omelock.toml BENCH --corner tt`. With `OMELOCK_RUN_CACHE=DIR` set, the benches share their block runs through a store of runs in DIR (omelock/runcache.py): a run whose deck, included project files, instantiated subcircuits, .spiceinit and output names are all unchanged is copied from the store instead of made again. `.ci/run` empties build/run-cache and uses it, so the model and div30 benches make the div30 sweep once a corner, the loop and model benches the TDC transfer, and the faults check's rerun of the model bench makes only the TDC runs that its patch changes. Each bench that uses the store prints how many runs it reused (runs_reused, model_runs_reused), and a reused run counts no CPU in its bench's figures. Other targets:

| Target | What it runs |
|---|---|
| `make benches CORNER=ss` | every block bench at one corner |
| `make model` (`make -j3 model`) | the model bench at tt, ss and ff, and the fitted parameters into tests/cases/model_CORNER.json |
| `make loop CORNER=tt` | the loop bench at one corner |
| `make loop-start LOOP_RUNS=DIR` | benches/loop_start.toml, the loop bench's stored start, from the start.json of each corner's loop run folder (default build/signoff/omelock/spec/loop) |
| `make logic` | the logic bench (cocotb in Icarus around the model), then the whole OpenROAD flow of the logic (flow/run.sh) |
| `make datasheet SIGNOFF_OUT=DIR` | doc/datasheet.md and its plots from a sign-off run's output (default build/signoff); COMMIT=REV where no repository holds DIR |
| `make layout` | the DCO core drawn, extracted and merged into build/extracted/dco_merged.spice |
| `make layout-png` | the layout picture, doc/layout_dco.png |
| `make crossings` | every block bench once at each crossing of the specification's ranges, outside CI |

## Logic

The logic (rtl/) runs on FREF. After reset it is idle and takes register writes, so a bench can preset G, I, the codes and the gear by hand. A write of CTRL with bit 6 set starts a cold start, and bit 7 a relock from the stored codes. doc/registers.md gives the register map and doc/sequencer.md every step of the sequence with its arithmetic. omelock/sequencer.py is the bit-true copy that the logic bench compares with the RTL every cycle.

| Port | Direction | Function |
|---|---|---|
| clk | in | FREF, 125 MHz |
| rst_n | in | asynchronous reset, active low |
| pd | in | lane power-down; the codes, I and G are kept |
| tdc_q[31:0] | in | TDC word, sampled on the falling edge of clk |
| arm | out | arms div30 for one realignment |
| dither[2:0] | out | the TDC's reference-delay dither code; it steps every cycle in the narrow gear and rests at 4 otherwise |
| pvt[4:0], acq[4:0], trk[15:0] | out | bank codes (TRK as a thermometer) |
| lock, lol, cal_fail | out | status |
| addr[3:0], wdata[23:0], we, rdata[23:0] | in, out | register port |

The logic goes through the kit's stock OpenROAD flow (flow/run.sh, platform ihp-sg13g2, slow and fast Liberty corners, the 125 MHz FREF with a 5 % derate in the SDC). doc/flow.md gives the settings, the constraints and the runs. The synthesised logic has 33,259 cells and 360,501 um^2 (the flow's synthesis step alone on the present RTL, RTL area note), against the plan's 5,000 cells, because the loop filter and the sequencer hold wide multipliers; products that are never used in the same cycle now share one multiplier. The one whole-flow run (flow-run-1, RTL of ce98899) reached global routing with 73,818 cells and 756,387 um^2 of cell area, and timed there on wire estimates it gave:

| Figure | slow | fast |
|---|---|---|
| setup slack (ns) | -18.78 | -5.59 |
| hold slack (ns) | 0.298 | 0.082 |
| placement, global-route and antenna violations | 0 | |

Setup misses because the path from the falling-edge TDC sample to I has half a period and the path from G to TRK runs through two multipliers. The first detailed-routing pass took 44.6 minutes and left 17,315 violations, and the run was stopped in the second pass, so the routed hold slack and violations have not been measured. CI's flow bench stops after global routing, and has 30 minutes of CI, which it does not finish in beside the other benches: on the present RTL a run on two threads of a less loaded machine took 27.4 minutes to the end of global routing, 11.5 of them in pin access (flow run-time note). The flow's power figure uses OpenSTA's default switching activity, which compounds through the multipliers to 1.78 W, so no logic power is given here until a run with the logic bench's activity is made. The three logic rows are listed.

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (dco, div2, c2c, div30, tdc, retime, bias) and the top level, omelock.spice |
| models/coil.spice | the coil's pi model (Q = 10), kept outside the DCO cell |
| rtl/ | the logic in SystemVerilog and its co-simulation wrapper |
| benches/ | plain ngspice decks, the lane sampler fixture, the co-simulated FREF source and the behavioural divider model of the settling run |
| omelock/ | measurement code of the benches, the plant and the model (omelock/model), the bit-true loop filter and sequencer, the loop and logic benches |
| tests/ | pytest tests of the above, the cocotb cases of the logic, the model's parameter files (tests/cases, written by `make model`) and the planted faults |
| layout/ | the DCO core's drawing script, the finger merge of its extracted netlist and the picture script |
| crossings/ | the configuration of the crossing runs |
| flow/ | the OpenROAD flow script of the logic, its settings and its constraints |
| signoff/ | the sign-off configurations (omelock.toml, kind models; dco.toml, kind analog, the drawn DCO core), the locked limits and the pending list |
| doc/ | the datasheet (generated), the design review table, the register map, the sequencer, the model, the logic flow, design notes and recorded attempts |

## Bench run times

Figures from CI12, the clean-clone CI run of 4e89041 on this 8-core machine (`bash .ci/run`, CI=true, empty HOME). CPU is one ngspice thread a run, measured while the other runs shared the machine, so the figures are upper ones; wall is from the times of each run folder's files. signoff starts the benches in the order of the locked rows and runs nine jobs side by side. The benches share runs through the store of runs (omelock/runcache.py), and a reused run counts no CPU.

| Bench | Runs a corner | CPU a corner | Wall a corner |
|---|---|---|---|
| loop | the transistor run from the stored start at once, at raised priority, beside the stored codes' three tracking runs and the TDC transfer, then the settling run | transistor run 3,394 to 3,705 s (the critical path; 78 ms a time point over the first 20 ns when rerun alone on the idle machine, against 80 to 87 in CI12), settling run 1,035 to 1,060 s, TDC transfer and dither 317 to 368 s, tracking runs 185 to 194 s | 3,708 to 3,905 s |
| model | 15 DCO codes, settling, 16 kicks, .noise at 8 points, div2 and c2c .noise, TDC transfer and dither (from the loop bench's runs), bias, four at a time, the div30 sweep on a fifth worker at raised priority, then 16 broadband readings in four processes | 2,375 to 2,578 s, two runs reused | 2,113 to 2,235 s |
| model, faults check's rerun (tdc_delay_length) | the same, 35 runs reused: only the TDC transfer and dither and the model itself run | 703 to 743 s | 407 to 456 s |
| div30 | the forced illegal state beside the sweep of six phases and two bisections of each jump; the sweep's three runs reused from the model bench | 180 to 226 s | 196 to 245 s |
| tdc | transfer of 123 overlapping events and the dither's eight codes | 285 to 334 s | 482 to 549 s |
| dco | code, hold, step and margin runs in one deck (signoff's own deck bench) | not printed | 975 to 1,008 s (ff at 125 C: 669 s) |
| div2 | one deck a mismatch sample, 30 samples a corner | not printed (34 s for tt sample 1 rerun alone on the idle machine) | 128 s a sample on average, 499 s the longest |
| tdc_far, pd, bias | one deck each | not printed | 136 to 173, 57 to 75 and 3 to 5 s |
| logic | cocotb in four Icarus processes | not printed | 310 s |
| flow | synthesis, floorplan, placement, clock tree and global routing, then corner timing (NUM_CORES = 2) | | ran out of its 15 minutes, as expected on this RTL (flow_routed in the pending list) |

CI12 took 4,883 s (81 minutes) against the 45 minutes asked: the spec check took 4,385 s and the faults check 463 s. CI13 (6df208b, the same product) took 5,130 s, with a spec check of 4,634 s and a faults check of 454 s. The loop bench's transistor runs set the spec check's length; the DCO bench starts only when the div2 samples free a job and ends about 8 minutes after the last loop bench. CI11 (e2b117f, the same product with the model bench's ten single realignments and no store of runs) took 8,207 s, with a spec check of 6,763 s and a faults check of 1,388 s; CI8 (423de41, attempt 16) took 3,810 s. The overrun is listed as bench_cpu. The faults check reruns the tdc bench (tdc_fast_line) and the model bench (tdc_delay_length) at every corner on patched copies, and the logic bench once (loop_filter_sign), after every other run. The drawn DCO's own configuration runs beside the top level's on two cores.
