# div30 bench

## Design

The bench drives div2 from a 7.5 GHz tank-like source and loads it as the top level does: one c2c on I whose out and outb clock div30, one c2c on Q with its wires and no block behind it, the other c2c of each bias line replaced by their diodes, and 10 fF of wire on each clock. The retime block takes div30's four half-rate phases. FREF and arm come through kit inverters, fdiv carries 10 fF and a kit inverter for the TDC input.

It is a command bench (omelock.realign). Each run is one transient with several realignments 40 clock periods apart, an even number, so their phases against the clocks and against div30's half-rate phases differ by exactly the offsets asked for. Before each realignment arm rises, FREF falls half a FREF period (4 ns) before the realigning edge, as in the loop, and the FREF rising edge at the realignment time releases the flush. Short FREF pulses at 1 and 3 ns start the clocks' phases against FREF, and the first arm rises at 5.5 ns, after the trigger has followed the FREF fall at 2 ns through div30's three synchroniser stages: with arm at 4 ns, as for two stages, en was set on that fall at tt and ff, div30 realigned on the FREF edge at 3 ns, and the first residual read 2.4 to 2.9 ns (div30 bench runs of attempt 17 before the change, schematic). The residual is the first FDIV rising edge more than half a FREF period after that edge, less the FREF edge 30 clock periods on, both at the pins the TDC sees.

The residual is a sawtooth of the phase. It falls with unit slope as FREF moves later against the clocks and jumps up by about half a clock period four times in every two clock periods, once at each half-rate phase. The pattern repeats every two clock periods, since the phases are not exactly evenly spaced, so the sweep covers two clock periods. We take its worst over a continuous phase in three runs:

- six phases a third of a clock period apart, followed by two whole FDIV periods for the count and the duty (the jumps are about half a clock period apart, so no third holds two).
- two bisection steps on each jump, all four jumps in one run, which leaves brackets of 22.2 ps.

Between the samples the residual is a straight line of unit slope, so the worst is bounded by each sample and by the two ends of each bracket extended along that slope, the low end downwards and the high end upwards. first_edge_ps is that bound, and jump_bracket_ps gives the width of the brackets it rests on.

The operating point of the sweep runs is found by source stepping alone, and the .ic line holds the clocks at opposite rails and div30's phase ring at ta low and tc high for it (the phase ring operating-point note).

A fourth run, the first of the bench, starts div30 in an illegal state and runs it free for 84 clock periods and 3 ns more with FREF and arm low. Initial conditions on the counter's state nodes set c0 c1 to 01, a0 a1 a2 to 111 (outside the divide-by-five cycle) and h, fi and fj high. The select latch is forced to code 1, which puts the counter on ph0, and the phase ring to ta low and tc high, where ph0 is low and the counter stages float and hold their forced levels until the first rising edge of ph0. That is the worst state of the bit-level check among those with the counter clock low and no flush: the bit-level copy reaches its first legal FDIV rising edge 45 clock periods on, and the worst of all 2048 states 46 on. The release flops are forced to their idle levels and en low, so no flush runs, and the run fails if the flush rises. Every forced node must exist in cells/div30.spice, and every static inverter of the cell with both ends forced must have opposite levels at them, which tests/test_realign.py checks. illegal_recovery_cycles counts the rising edges of I from the last one before the counter clock first rises up to the first FDIV rising edge that begins a period of exactly 30 cycles with 15 of them high, so the edges that I makes while the clocks start are left out.

Every run has a 5 ps step ceiling. On a scratch copy of the first run at tt (schematic, one realignment, an earlier design with the same clock path) the residual was 29.97 ps at 2.5 ps and 30.67 ps at 5 ps, with the same counts and a duty of 50.232 % in both, and the CPU time fell from 270 to 159 s.

## Figures

| Figure | Meaning |
|---|---|
| first_edge_ps | worst residual magnitude over the phase |
| first_edge_min_ps, first_edge_max_ps | the two ends of the sawtooth |
| jump_bracket_ps | widest bracket left around a jump |
| count_ok | 1 when both FDIV periods after the last realignment hold exactly 30 clock cycles |
| illegal_recovery_cycles | clock edges from a forced illegal state to the first legal FDIV period |
| duty_pct | FDIV high fraction, furthest from 50 % |
| current_ua, retime_current_ua | mean supply current of div30 and of the retime block over the last periods |
| runs, cpu_s | ngspice runs and their CPU seconds |

## Results

Schematic, the div30 bench in the clean-clone CI run of e2b117f (CI11), the cell of attempt 17 of the realignment attempts record, on a machine loaded by the other benches.

| Cell | Corner | first_edge_ps | min, max (ps) | jump_bracket_ps | count_ok | duty_pct | illegal_recovery_cycles | current_ua | retime_current_ua | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| attempt 17 | tt | 127.7 | -29.7, 127.7 | 22.2 | 1 | 50.79 | 46 | 1691 | 305 | 1737 s, 4 runs |
| attempt 17 | ss | 275.8 | 77.5, 275.8 | 22.2 | 1 | 50.20 | 47 | 1535 | 277 | 1633 s, 4 runs |
| attempt 17 | ff | 99.0 | -78.7, 99.0 | 22.2 | 1 | 50.58 | 46 | 1834 | 333 | 1801 s, 4 runs |

With attempt 14 one of the six first phases at ss gave 368.6 ps where its neighbours gave 185.9 and 142.6 ps, and the bound rested on it. A scratch run of that phase (one realignment, internal nodes written, the retime block with its select flops clocked about 100 ps late, which is the only difference from this cell) showed FREF 2 ps before the sampling edge of phase 0 and 139 ps before that of phase 1. Sample 1 resolved 302 ps after its edge and rose 32 ps after sample 2. In that run the code named sample 1 while the or of the synchronisers followed sample 2, and the residual was 635.6 ps. With attempt 14's encoder the select flops of samples 1 and 2 both read low for those sample times, so the code was 3 and named neither. Attempt 15's encoder names the later sample, 2, and the same phase gave 237.0 ps in this tree's run (the retime block note).

The illegal-state run counts from the first rise of the counter clock when the phase ring has taken its first step on an edge of I that does not yet cross mid-rail, which happened at tt and ff. At ss an edge of I came first and the count is taken as before.
