# div30: realignment at ss

The rows realign_first_edge and realign_count at ss. Every attempt below is a schematic run of the div30 testbench at ss (1.14 V, 125 C, slow devices and passives), in a scratch deck with the internal nodes written or through the command bench, four realignments a quarter period apart.

Attempts 7 to 9 were run one realignment at a time, at the first phase of the sweep, with the internal nodes written. Attempts 10 to 13 were run the same way at tt, ss and ff, in scratch decks built by the bench's own classes from the cells of the attempt, and attempt 14 through the command bench at all three corners, on a scratch branch whose bench sweeps two clock periods.

| Attempt | Design | Result |
|---|---|---|
| 1 | Count at the clock rate: TSPC divide-by-three and divide-by-five with a complement inverter in each loop, terminal-count flop, toggle flop for fdiv | divide-by-five ran with a period of six and divide-by-three with a period of two; no 30-cycle period |
| 2 | Half-rate counter behind a gated clock (ckc and a latched enable) | the enable latch reached 0.55 V in its 100 ps window; runt clock pulses, counter stepped on full-rate edges |
| 3 | Half-rate clock from a static toggle flop | half-rate clock period of three cycles instead of two |
| 4 | Half-rate clock from one TSPC stage, h decoded through three gates | counter correct, h missed its set by a setup margin of about 60 ps; fdiv stopped after one period |
| 5 | h decoded through two gates (the committed design at tt) | counts of 20 and 30 cycles; residuals 1548, -3720, -3789 and -3719 ps; in the internal-node run the realigned edge came 1551 ps late, flush2 took the release one cycle late and trig reached the flush flop 13 ps after a clock edge |
| 6 | Attempt 5 with the last synchroniser stage moved onto ckc after the mux, a fast nor for the release, and 2 um gates in the ckc-domain flops (not committed) | residuals 1292, -3978, 1291 and -3435 ps, FDIV periods of 18, 30 and 30 cycles; at tt the same change moved the residual one cycle earlier (-231 and -298 ps) |
| 7 | Release path in TSPC stages: a static flop on fref_r, four TSPC stages and a static flop in each synchroniser, flush, its complement and flush one cycle late as TSPC stages on ckc (not committed) | 1564 ps, no second FDIV period. The TSPC outputs dipped to 0.37 V at every edge, and the floating outputs shared charge with the masters of the static flops behind them, so five stages took seven and nine cycles. With an inverter before each static master the residual was -2169 ps (tt 308 ps): the last static stage sampled the dip on the edge that starts it and stayed near mid-rail for several cycles |
| 8 | Attempt 7 with an output stage that cannot dip on the last TSPC stage and on flush (a third series NMOS, off while the first-stage node is high) (not committed) | 1298 ps (tt 308 ps). The complement taken from the slave node of the last static flop through the mux rose too slowly, and its clocked keeper pulled it back |
| 9 | A static flop on fref_r, then six TSPC stages, the last without dips, a static inverter before the mux, flush as a TSPC stage without dips and flushn its static complement (committed) | first runs of the steps: -2440, -2974, -2711 and 1027 ps (tt -229, -229, 37.8 and 37.5 ps) while the mux drive and the stage count were set. The committed sizes gave -2706 ps with counts of 30 and 30, tt 37.5 ps and ff -89.3 ps. At ss the trigger reached the flush stage 0.3 ps after its edge, and the flush, five and a half cycles long in this bench, let fdiv fall once before the release |
| 10 | Half-rate class, first cut: four half-rate phases from TSPC stages (ta toggling on I, tc taking ta on I, tb and td taking ta and tc on Ib), four FREF samples in the retime block, a two-flop synchroniser per phase, the or of the four as trigger, three release flops on the selected phase and the counter on the phase before it (scratch) | tt 832 ps at the first phase, count 30: the TSPC phases were high for a third of a period, and fi missed h (TSPC phase duty note); not run at ss |
| 11 | Attempt 10 with a nor latch per complementary pair of phase stages and the synchronisers on held-on copies of the mux gates (scratch) | ss: the latch took 200 ps to flip and ph0 never switched (phase latch note); tt: the counter clock stayed below 0.3 V after the mux switched; ff 238 ps |
| 12 | Attempt 11 with an aoi per phase in place of the latch, 3 um TSPC output stages, a six-stage delay on the retime clocks and four inverters on the synchroniser clocks (scratch, two runs) | tt 331 ps with a two-stage retime delay, then 25 ps at ff; at ss tc stayed below 0.7 V because the TSPC stages sample outputs that change during their own evaluation (TSPC phase race note), and at tt the counter clock stopped in the second run |
| 13 | New phase class: a ring of four clocked inverters with cross-coupled keepers, three-stage phase buffers, two more inverters on the release clock, the select latch open while rel1 is high, fi taking the slave node of the h flop (scratch, five runs) | first run: tt 61.8 ps, ss phases of 0.11 to 0.89 V, ff no operating point (ring load and operating point notes); after the select latch and fi changes (select latch and fi notes) tt 22.9 ps, ss 185.7 ps, ff -8.5 ps at the first phase, every count 30 |
| 14 | Attempt 13 with narrower delay stages in the retime block and on the synchroniser clocks (div30 bench with a sweep over two clock periods, six phases and four jumps) | tt 127.8 ps, ss 390.8 ps (79.6 to 390.8), ff 99.0 ps, every count 30, duty 50.2 to 50.8 %; at ss the centre sits about 130 ps late and one phase reads a late sample |
| 15 | Attempt 14 with a select encoder that names the later of two neighbouring samples that both read first, and the c2c's outb parked high in power-down (commit c3a8c19, reverted) | tt 127.7 ps (-29.7 to 127.7), ss 259.2 ps (78.9 to 259.2), ff 99.0 ps (-78.7 to 99.0), every count 30; illegal-state recovery 46, 47 and 46 ; in the loop bench (CI run of c3a8c19, CI7) no realignment at tt and ss, so no tracked FREF edge (the note on the arm control at power-up) |
| 16 | Attempt 15 with done's reset input on en, so that done is clear whenever en is low (the product, section Attempt 16 in the product) | div30 bench figures equal attempt 15's to the digits shown; loop bench locked at tt, ss and ff (runs before CI) |
| 17 | Attempt 16 with a third synchroniser stage on each phase and one release flop fewer, so the select code has one more half-rate period to settle before the request falls; the div30 bench's first arm at 5.5 ns (the product, section Attempt 17 in the product) | CI11: div30 bench tt 127.7 ps, ss 275.8 ps (77.5 to 275.8), ff 99.0 ps, every count 30, illegal-state recovery 46, 47 and 46; loop bench locked at every corner, realigned_error_ps 65.1, 110.4 and 32.1 |

The rows stay unmet at ss. Attempts 1 to 6 showed that every static flop on ckc needs about 150 ps from clock to output and more than 100 ps of setup at ss, so a flop followed by one gate does not fit in 267 ps. Attempts 7 to 9 moved the release path into TSPC stages. They needed three rules, each learnt from a failure in these runs: a TSPC output drives gates only, the stages whose outputs leave the TSPC chain cannot dip, and the static parts take static signals. The committed design (attempt 9) meets realign_first_edge at tt and improves ff, in the bench run of 259f62b, but at ss its release still meets the flush stage at the clock edge and the flush is short.

| Corner | Attempt 5, CI run of 93acfb5 | Attempt 9, bench run of 259f62b |
|---|---|---|
| tt | 37.5 ps (rising slope assumed) | 97.6 ps, count and duty met |
| ss | 3786 ps, count 0, duty 25.1 % | no figure, no FDIV edge after the third realignment |
| ff | 628.7 ps (rising slope assumed) | 167.1 ps, count and duty met |

The attempt 5 figures came from the bench before the note on the sign of the residual's slope and are lower than that design's true worst. In the corrected bench (the div30 bench note, runs of attempt 5 as it is in the product) attempt 5 gives 90.1 ps at tt with the count and duty met, and at ss no FDIV edge follows the first realignment within a FREF period, so the bench stops there. A next design for ss should give the flush stage more setup, for example with a faster path from the last synchroniser stage through its inverter and the mux, which take about 105 ps at ss, and should start the flush without the kit flop en in its path.

## The half-rate class

Attempts 1 to 9 all kept the synchronisers and the release at the full clock rate, where a static flop at ss needs more than the 267 ps period and a TSPC stage needed rules that the release path could not keep. That class cannot get there, so attempts 10 to 14 moved every synchroniser, release and counter path onto four half-rate phases, each with 533 ps, and took the half-period resolution from the phases instead. Attempts 10 to 12 built the phases from TSPC stages and missed for reasons of the phase generator alone: a TSPC output is high for only a third of a period, and a TSPC stage that samples another half a clock period after that stage's edge races at ss. After three attempts the phase generator changed class to a ring of clocked inverters (attempts 13 and 14).

| Corner | Attempt 14, div30 bench |
|---|---|
| tt | 127.8 ps (-29.8 to 127.8), count and duty met, illegal-state recovery 46 |
| ss | 390.8 ps (79.6 to 390.8), count and duty met, illegal-state recovery 47 |
| ff | 99.0 ps (-78.7 to 99.0), count and duty met, illegal-state recovery 46 |

The half-rate class meets realign_first_edge at tt and ff and gives a count and a duty at ss, which no earlier attempt did. At ss two causes remain. The centre of the residual moves about 130 ps later than at tt, because the delay from a phase edge to fdiv grows by 60 % at ss and the retime block's delay chain by 40 %, and at one phase a FREF sample that resolves late leaves the code naming neither sample. A select clock delayed by about 100 ps (scratch, one realignment at that phase) made that phase worse, 635.6 ps, because the code then named the late sample while the trigger followed the next one.

## Attempt 16 in the product

Attempt 14 gave a residual that the model's cold start and relock recover from at every corner, and was held out of the product for four reasons. Attempt 15 answered three of them:

- The select code. Two neighbouring select flops read low when a FREF sample resolves late, and the encoder or-ed their codes, so samples 1 and 2 gave code 3, a phase neither caught; at ss that phase gave the 390.8 ps. The encoder now names the later of the two (the retime block note). With only that change (scratch run, schematic) ss gave 79.6 to 258.6 ps.
- Power-down. The phase ring had no state with both clocks low. Three changes inside div30 were tried and each broke ss (the note on the phase ring in power-down): a local clock complement for every stage (575 to 709 ps, duty 44.7 %), the same for one pair of stages (no FDIV edge in the sweep, or no legal period in the illegal-state run), and a nand and a nor with pd in front of the ring (1 to 2.8 ns). The c2c now parks outb high instead, as in attempt 1 of the power-down record, so div30 sees I low and Ib high, and the ring is unchanged. The power-down bench gave 0.546, 8.29 and 0.498 uA at tt, ss and ff against 103.2, 112.9 and 151.0 with attempt 5.
- The operating point. The benches and the loop deck set ta low and tc high with .ic, as in attempt 14.

The fourth, CPU, stands: the div30 bench took 730 to 835 s of CPU a corner in the runs below, and the model bench reads the residual from ten single realignments, four at a time (realign.window). (Since CI11 the model bench takes the div30 bench's own sweep again, shared through the store of runs; CI wall time note.)

Attempt 15 met the div30 bench and the model bench's rows at every corner, but in the clean-clone CI run of its commit (c3a8c19, CI7) the loop bench gave no tracked FREF edge at tt and ss: FDIV kept running freely and never realigned. done had come out of the operating point high, and the loop bench's short FREF pulses before arm gave trig no clean rising edge to clear it, so the request never rose (the note on the arm control at power-up). Attempt 16 holds done clear while en is low. It changes no timing path of the release.

div30 bench on the tree of attempt 16 (`signoff sim signoff/omelock.toml div30 --corner CORNER`, schematic, runs before CI):

| Corner | first_edge_ps | min, max (ps) | count_ok | duty_pct | illegal_recovery_cycles | div30 uA | retime uA | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 127.7 | -29.7, 127.7 | 1 | 50.79 | 46 | 1638 | 305 | 813 s |
| ss | 259.2 | 78.9, 259.2 | 1 | 50.20 | 47 | 1489 | 277 | 730 s |
| ff | 99.0 | -78.7, 99.0 | 1 | 50.58 | 46 | 1774 | 333 | 835 s |

Attempt 15's runs gave the same figures to the digits shown. realign_first_edge is met at tt and ff and missed at ss by 126 ps; div30_illegal_recovery is one over at ss. The loop bench (`signoff sim signoff/omelock.toml loop --corner CORNER`, extracted DCO, runs before CI) locked at tt and ss with this tree. The rows that the issue binds, cold start, relock, bandwidth and peaking with the measured residual, come from the model bench in CI (README).

In the clean-clone CI run of this tree (423de41, CI8) the div30 bench gave the same figures, and the model bench met cold start, relock, bandwidth, peaking and drift in lock at tt, ss and ff with the residual of its own div30 run (README). The loop bench locked at every corner, but at ss its first realigned FDIV edge came 578.9 ps from FREF, a half-rate period beyond the div30 bench's range: the select code settled after the trigger and the release clock mux lost an edge (the note on the select switch at ss). With that residual the model's cold start at ss does not settle, so attempt 16 does not meet the issue at ss at every FREF phase. It is listed as realign_slip_ss.

## Attempt 17 in the product

The fault that attempt 16 left at ss (realign_slip_ss): the select code can change at the realigning edge, and when two FREF samples rise close together the select flop between them has to flip with little setup. At ss it resolved after the trigger had moved the request, and in CI8's loop bench the release clock mux lost an edge. The div30 bench had not shown it because its preset FREF edge leaves code 0, from which no select flop has to flip that way. With that edge moved so that it leaves code 1, single realignments of the bench's deck at ss showed the mux switching up to 480 ps after the request fell, within about 0.7 ps of the FREF phase at which the code turns (the note on the select switch at ss).

Attempt 17 takes each FREF sample through three synchroniser flops instead of two and the request through two release flops instead of three. The count of half-rate periods from the phase edge that caught FREF to the flush is the same, so the first FDIV edge lands where it did, and the code has 533 ps more. In the same scratch runs on attempt 17 the time from the mux switching to the request falling stayed at least 251 ps within 0.04 ps of that phase. The bit-level copy of the counter and release flops has one flop fewer (eleven bits, tests/test_realign.py).

With the longer trigger path the div30 bench's first arm at 4 ns came before the trigger had followed the preset FREF fall at 2 ns at tt and ff, so en was set on that fall and div30 realigned on the preset edge at 3 ns: the first runs of attempt 17 gave a first residual of 2460.6 ps at tt and 2923.7 ps at ff, and every later realignment in the same runs lay within -56.5 to 101.2 ps. The bench's first arm now rises at 5.5 ns (the div30 bench note). The loop bench had the same race: its last short preset FREF pulse falls at 3.5 ns and its arming edge came at 4 ns. In its runs of attempt 17 at tt and ff (extracted DCO, before the change) tt realigned on the edge at 12 ns (realigned_error_ps 1.2) and locked, but at ff the request was cut short and no realigned FDIV edge reached the bench's window, so the bench stopped with no tracked FREF edge. Its arming edge now comes at 7 ns (doc/loop_bench.md).

Loop bench at ss on the tree of attempt 17, with the arming edge at 4 ns (`signoff sim signoff/omelock.toml loop --corner ss`, extracted DCO, schematic blocks, a run before CI on a loaded machine): locked, realigned_error_ps 177.7 against 578.9 in CI8, with the realigning FREF edge at 12.21 ns and the first realigned FDIV edge at 20.39 ns; model_agreement 1.76 %, power 53.77 mW, transistor run 3,887 s of CPU.

In the clean-clone CI run of e2b117f (CI11, attempt 17, the loop bench's arming edge at 7 ns):

| Corner | div30 bench: first_edge_ps (min, max) | count_ok, duty_pct, illegal_recovery_cycles | loop bench: realigned_error_ps, locked | model: cold start, relock (us) |
|---|---|---|---|---|
| tt | 127.7 (-29.7, 127.7) | 1, 50.79, 46 | 65.1, 1 | 3.544, 0.328 |
| ss | 275.8 (77.5, 275.8) | 1, 50.20, 47 | 110.4, 1 | 3.664, 0.416 |
| ff | 99.0 (-78.7, 99.0) | 1, 50.58, 46 | 32.1, 1 | 3.984, 0.296 |

Each loop bench's first realigned FDIV edge lies within its corner's div30 range, and the model rows are met at every corner with the residual of the model bench's own div30 run. realign_first_edge stays missed at ss and div30_illegal_recovery one cycle over there, as with attempt 16.

## Attempt 9 in the loop bench

The loop bench's transistor runs with attempt 9 (CI run of fb3b40d, stopped after its spec runs, and the loop runs of that run left to finish) locked at ss but gave no tracked FREF edge at tt and ff. At tt the FDIV rising edges after the realignment came at 8.48, 16.48 and 24.48 ns, half a FREF period from the FREF edges at 12.18, 20.18 and 28.18 ns, so no FDIV edge fell in the bench's window of 18 to 22 ns for the realigned one. The div30 bench, which arms and releases div30 with its own sources, had met the count and first-edge rows at tt and ff with the same cell. The difference between the two stimuli was not traced. cells/div30.spice is back at attempt 5, the design that the loop bench locked with at every corner in the CI run of 93acfb5, and attempt 9 stays in the history of this file's record.
