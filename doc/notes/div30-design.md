# div30

## Design

div30 divides the 3.75 GHz clock by 30 and realigns itself to FREF on a grid of half a clock period. Every synchroniser, release and counter path runs on one of four half-rate clocks (1.875 GHz, 533 ps a period), whose rising edges are 133 ps apart. The retime block samples FREF on all four, the first sample to catch it names the phase, and the counter is released on that phase, so the first FDIV edge lands a fixed number of half-rate periods after the phase edge that caught FREF.

| Port | Direction | Use |
|---|---|---|
| ck, ckb | in | I and Ib, CMOS from one c2c |
| arm | in | from the logic, slow |
| fs0 to fs3 | in | FREF sampled by the retime block on phases 0 to 3 |
| sel0, sel1 | in | from the retime block, the number of the sample that caught FREF first |
| ph0 to ph3 | out | the four half-rate phases, to the retime block |
| fdiv | out | 125 MHz to the TDC, high for 15 cycles and low for 15 |

## Phases

Four clocked inverters form a toggle. ta and tc are open while I is high and take the complements of td and tb, and td and tb are open while Ib is high and take the complements of tc and ta. ta toggles on every rising edge of I, tc is its complement, and td and tb follow ta and tc half a clock period later. Weak cross-coupled inverters hold each pair complementary, which rules out the state where a pair is equal and the ring stands still. Every stage is the same gate, so each phase is high for half its period, and in the scratch runs at tt, ss and ff the rising edges were 121 to 145 ps apart. Three inverters buffer each stage, and the first is small so that the ring is lightly loaded.

| Phase | Rises | Source |
|---|---|---|
| ph0 | on a rising edge of I | tc, inverted |
| ph1 | 133 ps later, on Ib | tb, inverted |
| ph2 | 267 ps later, on I | ta, inverted |
| ph3 | 400 ps later, on Ib | td, inverted |

The ring is static, but two bistable loops are not a safe start for the simulator's operating point: in one run at ff source stepping failed. The div30 testbench sets ta low and tc high for the operating point.

## Release

| Step | Event |
|---|---|
| 1 | The logic raises arm after a FREF rising edge. |
| 2 | en is set on the next falling edge of trig (FREF falling, retimed), and the request req rises. |
| 3 | The request passes two release flops (rel1, flush). The select latch is open while rel1 is high, and the counter is held at 000/00 with h high while flush is high, so fdiv rises once and stays high. |
| 4 | The realigning FREF edge is caught first by the retime flop of phase k, and sel0 and sel1 become k. The latch passes the code, and the clock muxes put the release flops on ph k and the counter on ph k - 1. |
| 5 | Each FREF sample is taken three more times on its own phase (synchroniser k, clocked by yc k). trig is the or of the four, so it follows the first sample. done is set on its rising edge and holds the request off. |
| 6 | The release flops take the low request on the next release edge. The flush falls one release edge later and the counter is released on the counter edge 400 ps after that. |
| 7 | fdiv rises 11 half-rate periods after the counter edge of the first release edge, 15 after the counter edge just before the phase k edge that caught FREF. |
| 8 | en clears on the first falling edge of trig after arm falls. done's reset input is en, so done clears with it, and a done left high at power-up cannot hold off the first request (the note on the arm control at power-up). |

The clock code changes only while the latch is open, and the release flops then hold a request that is high, so a short pulse on the release clock while the mux switches moves no flop. The code must therefore settle before the request falls. When it changes at the realigning edge and two samples rise close together, a select flop of the retime block flips with little setup and resolves slowly at ss, so the trigger waits for a third synchroniser stage, which gives the code a whole half-rate period more (the note on the select switch at ss). The counter clock can switch before the flush reaches the counter, but the counter is flushed for at least two of its edges afterwards.

Each timing path has a whole half-rate period except the crossings named here:

- The retime flops sample on their phases delayed by about the delay from a phase edge to fdiv, less a quarter clock period (the retime block note). The synchroniser clocks yc0 to yc3 pass a gate held on, like the mux gates, and four inverters, so the FREF sample reaches the first synchroniser flop in the middle of its period at every corner.
- The release clock has two inverters more than the counter clock. The trigger then reaches rel1 at least 150 ps before its edge at ss, and the flush leaves the release flops early enough for the counter edge 400 ps later.
- fi takes h on the falling edge of the counter clock. Its master takes the slave node of the h flop, not h through two inverters, because with them the path missed the falling edge at ss and FDIV came a half-rate period late.

## Counter

The counter runs on the selected phase (tclk), so each of its paths has two clock periods:

- A divide-by-three (c0 = nor(c0, c1), c1 = c0) and a divide-by-five (a0 = nor(a1, a2), a1 = a0, a2 = a1) in TSPC stages run together on the rising edges of tclk, so the pair repeats every 15 steps (30 clock cycles).
- h, a static flop on tclk, is set at one state of the pair and reset eight steps later, so it is high for 16 cycles.
- fi takes h on the falling edge of tclk and fj takes fi on the next rising edge. fdiv is fi and fj, high for exactly 15 cycles, and it rises with fj.

Every part corrects itself. The divide-by-three and divide-by-five leave their illegal states within two steps, and h is set or reset once in every 15 steps. A bit-level copy of the counter and the release flops in omelock.realign checks all 2048 states of its eleven bits (tests/test_realign.py): each joins the legal 30-state cycle within 18 clock periods, and a request of nine clock periods or more, from any state, gives the first FDIV rising edge exactly 22 clock periods after the first release edge that takes it low.

## Power-down

In power-down the c2c parks I low and Ib high (the c2c design note). ta and tc are then shut, td and tb pass the complements of tc and ta, and the keepers hold the ring in a state in which no stage conducts, so the phases and everything clocked by them rest at rails. div30 has no pd input. The TSPC counter stages are not parked; the power-down bench's figures are in README.

## Results

Schematic, div30 testbench, the cell of this note. The note on the div30 bench describes the runs.

| Cell | Corner | first_edge_ps | min, max (ps) | jump_bracket_ps | count_ok | duty_pct | illegal_recovery_cycles | current_ua | retime_current_ua | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| attempt 17 | tt | 127.7 | -29.7, 127.7 | 22.2 | 1 | 50.79 | 46 | 1691 | 305 | 1737 s, 4 runs |
| attempt 17 | ss | 275.8 | 77.5, 275.8 | 22.2 | 1 | 50.20 | 47 | 1535 | 277 | 1633 s, 4 runs |
| attempt 17 | ff | 99.0 | -78.7, 99.0 | 22.2 | 1 | 50.58 | 46 | 1834 | 333 | 1801 s, 4 runs |

These come from the clean-clone CI run of e2b117f (CI11), on a machine loaded by the other benches, so the CPU figures are upper ones. At tt and ff the worst residual is within the specification's 133.3 ps, every period holds 30 cycles and fdiv is high for 50.8 and 50.6 % of it. At ss the count and the duty are met, and the residual lies between 77.5 and 275.8 ps.

## Open problems

- A select flop of the retime block that has to flip with little setup still resolves later the nearer FREF comes to the phase at which the code turns, as any flop does. The third synchroniser stage gives the code a half-rate period more than the trigger: in scratch runs at ss the code reached the muxes at least 251 ps before the request fell within 0.04 ps of that phase, where attempt 16 gave 480 ps after it (the note on the select switch at ss). How the failure rate per realignment falls with that time was not measured.
- At ss the residual's centre lies about 100 ps later than at tt. In scratch runs of attempt 14 at one phase the delay from a phase edge to fdiv grew from 327 ps at tt to 524 ps at ss, most of it between the counter clock and fj (82 and 180 ps, where the fi to fj half period is close to its limit), while the retime block's delay chain grew from 299 to 419 ps and its flops' setup time reached about 140 ps.
- illegal_recovery_cycles is 47 at ss, one over the specification's 46. The bit-level copy gives 45 for the forced state.
- div30 draws about 1.6 mA and the retime block about 0.3 mA at tt, against 1.19 mA and 0.17 mA for attempt 5. The four phase buffers, the delayed synchroniser clocks and the retime block's delay chains switch at 1.875 GHz.
- The ring's two bistable pairs leave the simulator's operating point without a start, so every deck that holds div30 sets ta low and tc high with .ic.
