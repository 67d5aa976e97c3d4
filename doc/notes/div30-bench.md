# div30 bench

## Design

The bench drives div2 from a 7.5 GHz tank-like source and loads it as the top level does: one c2c on I whose out and outb clock div30, one c2c on Q whose out and outb clock the retime block, the other c2c of each bias line replaced by their diodes, and 10 fF of wire on each clock. FREF and arm come through kit inverters, fdiv carries 10 fF and a kit inverter for the TDC input.

It is a command bench (omelock.realign). Each run is one transient with several realignments 40 clock periods apart, so their phases against the clocks differ by exactly the offsets asked for. Before each realignment arm rises, a FREF falling edge starts the flush, and the FREF rising edge at the realignment time releases it. The residual is the first FDIV rising edge more than half a FREF period after that edge, less the FREF edge 30 clock periods on, both at the pins the TDC sees.

The residual is a sawtooth of the phase. It falls with unit slope as FREF moves later against the clocks and jumps up by half a clock period twice in every period. We take its worst over a continuous phase in three runs:

- three phases a third of a period apart, followed by two whole FDIV periods for the count and the duty (the two jumps are half a period apart, so no third holds both).
- two bisection steps on each jump, both jumps in one run, which leaves brackets of 22.2 ps.

Between the samples the residual is a straight line of unit slope, so the worst is bounded by each sample and by the two ends of each bracket extended along that slope, the low end downwards and the high end upwards. first_edge_ps is that bound, and jump_bracket_ps gives the width of the brackets it rests on.

A fourth run, the first of the bench, starts div30 in an illegal state and runs it free for 84 clock periods and 3 ns more with FREF and arm low. Initial conditions on the counter's state nodes set t low, c0 c1 to 01, a0 a1 a2 to 111 (outside the divide-by-five cycle) and h, fi and fj high. That is the worst state of the bit-level check among those with t low, where every counter stage floats and holds its forced level until the first clock edge: the bit-level copy reaches its first legal FDIV rising edge on the 45th ckc edge, and the worst of all 2048 states on the 46th. The flush and select nodes are forced to their idle levels and en low, so no flush runs, and the run fails if flush2 rises. Every forced node must exist in cells/div30.spice, and every static inverter of the cell with both ends forced must have opposite levels at them, which tests/test_realign.py checks. illegal_recovery_cycles counts the ckc rising edges from the one that first toggles t up to the first FDIV rising edge that begins a period of exactly 30 cycles with 15 of them high, so the edges that ckc makes while the clocks start are left out.

Every run has a 5 ps step ceiling. On a scratch copy of the first run at tt (schematic, one realignment, the previous design with the same clock path) the residual was 29.97 ps at 2.5 ps and 30.67 ps at 5 ps, with the same counts and a duty of 50.232 % in both, and the CPU time fell from 270 to 159 s.

## Figures

| Figure | Meaning |
|---|---|
| first_edge_ps | worst residual magnitude over the phase |
| first_edge_min_ps, first_edge_max_ps | the two ends of the sawtooth |
| jump_bracket_ps | widest bracket left around a jump |
| count_ok | 1 when both FDIV periods after the last realignment hold exactly 30 clock cycles |
| illegal_recovery_cycles | ckc edges from a forced illegal state to the first legal FDIV period |
| duty_pct | FDIV high fraction, furthest from 50 % |
| current_ua, retime_current_ua | mean supply current of div30 and of the retime block over the last periods |
| runs, cpu_s | ngspice runs and their CPU seconds |

## Results

Schematic, `signoff sim signoff/omelock.toml div30 --corner CORNER`, with the bench's forced nodes corrected (the note on the illegal-state run on the wrong nodes). Attempt 5 is the cell in the product (as committed in 43ade85). "With park" is the power-down current attempt, which adds power-down devices to div30 and parks the c2c's outb high, and which is not in the product (the power-down current attempts record).

| Cell | Corner | first_edge_ps | min, max (ps) | jump_bracket_ps | count_ok | duty_pct | illegal_recovery_cycles | current_ua | retime_current_ua | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| attempt 5 | tt | 90.1 | -66.3, 90.1 | 22.2 | 1 | 50.23 | 46 | 1187 | 167 | 1089 s, 4 runs |
| attempt 5 | ss | no figure | | | | | 49 | | | stopped in the first sweep run |
| attempt 5 | ff | 705.9 | -705.9, -550.0 | 22.2 | 1 | 50.08 | 45 | 1285 | 182 | 1220 s, 4 runs |
| with park | tt | 92.5 | -63.7, 92.5 | 22.2 | 1 | 50.23 | 46 | 1191 | 167 | 1063 s, 4 runs |
| with park | ss | no figure | | | | | no figure | | | stopped in the illegal-state run |
| with park | ff | 704.3 | -704.3, -548.5 | 22.2 | 1 | 50.07 | 45 | 1291 | 182 | 1086 s, 4 runs |

At ss attempt 5 gives no FDIV rising edge within a FREF period of the first realignment of the first sweep run, and the bench stops. signoff then takes none of the corner's figures, so the illegal-state figure of 49 is only in the bench's log.

With the park at ss the illegal-state run found no FDIV period of 30 cycles with 15 high before its end. FDIV fell at 10.74 ns and rose at 17.94 ns, 27 cycles later, where attempt 5 rose at 14.73 ns and gave a legal period from there. The two runs have the same clock edges to within 3 ps, and tq first rose 2.4 ps later with the park, whose devices add their junctions to tq and the counter outputs. A rerun of both illegal-state decks with the counter nodes written shows the counters in the same state at every rising edge of tclk up to 9.7 ns. In both, the TSPC counter outputs settle near 0.9 V when high, not at the 1.14 V supply. At the edge of 10.24 ns na0 should rise. With attempt 5 it reached 0.89 V, with the park only 0.39 V, and from there the two counts differ. So at ss the counter stages are marginal, and the park's extra load is enough to lose a step.

At ff the residual lies between -706 and -550 ps with either cell, so the realigned edge comes more than two clock periods early at every phase.

The illegal-state run gives one edge more than the bit-level copy at tt and four more at ss. At ss the clocks start about 1.7 ns into the run, so the floating counter outputs wait that long at 125 C before the first edge, and the run does not record which state the counter held at that edge.

The CPU time of a corner was 892, 853 and 896 s at tt, ss and ff in the CI run of 93acfb5 (three runs, 121 ns at a 2.5 ps step ceiling). In the runs above it was 1063 to 1220 s (four runs at a 5 ps ceiling, including the illegal-state run of 25.4 ns).

Figures from before the note on the sign of the residual's slope are not comparable with these. The earlier bench took the residual as rising with the phase, and it reported 37.5 ps at tt for a sawtooth that must reach at least 66.7 ps.
