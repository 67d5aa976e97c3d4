# div30 bench

## Design

The bench drives div2 from a 7.5 GHz tank-like source and loads it as the top level does: one c2c on I whose out and outb clock div30, one c2c on Q whose out and outb clock the retime block, the other c2c of each bias line replaced by their diodes, and 10 fF of wire on each clock. FREF and arm come through kit inverters, fdiv carries 10 fF and a kit inverter for the TDC input.

It is a command bench (omelock.realign). Each run is one transient with several realignments 40 clock periods apart, so their phases against the clocks differ by exactly the offsets asked for. Before each realignment arm rises, a FREF falling edge starts the flush, and the FREF rising edge at the realignment time releases it. The residual is the first FDIV rising edge more than half a FREF period after that edge, less the FREF edge 30 clock periods on, both at the pins the TDC sees.

The residual is a sawtooth of the phase with a slope of one and a jump of half a clock period twice in every period. We take its worst over a continuous phase in three runs:

- four phases a quarter period apart, followed by two whole FDIV periods for the count and the duty;
- two bisection steps on each jump, both jumps in one run.

Between the samples the residual is a straight line of unit slope, so the worst is bounded by each sample and by the two ends of each bracket extended along that slope. first_edge_ps is that bound, and jump_bracket_ps gives the width of the brackets it rests on.

## Figures

| Figure | Meaning |
|---|---|
| first_edge_ps | worst residual magnitude over the phase |
| first_edge_min_ps, first_edge_max_ps | the two ends of the sawtooth |
| jump_bracket_ps | widest bracket left around a jump |
| count_ok | 1 when both FDIV periods after the last realignment hold exactly 30 clock cycles |
| duty_pct | FDIV high fraction, furthest from 50 % |
| current_ua, retime_current_ua | mean supply current of div30 and of the retime block over the last periods |
| runs, cpu_s | ngspice runs and their CPU seconds |

## Results

Schematic, the committed div30 and retime cells.

| Corner | first_edge_ps | min, max (ps) | jump_bracket_ps | count_ok | duty_pct | current_ua | retime_current_ua | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 37.5 | -37.5, 30.7 | 16.7 | 1 | 50.23 | 1185 | 168 | 967 s, 3 runs |
| ss | no figure | | | 0 | | | | first run only, stopped |
| ff | 628.7 | -628.7, -545.8 | 16.7 | 1 | 50.08 | 1279 | 181 | 1002 s, 3 runs |

The tt row comes from `signoff sim signoff/omelock.toml div30 --corner tt`. Its first run gave residuals of 27.5, -39.4, 26.7 and -40.2 ps at phase offsets of 0, 67, 133 and 200 ps. The ss row comes from the same command bench run by hand with the ss header (ss models and passives, 1.14 V, 125 C): its first run gave residuals of 1548, -3720, -3789 and -3719 ps and FDIV periods of 20 and 30 cycles after the last realignment, and we stopped it there.

At ff (`signoff sim signoff/omelock.toml div30 --corner ff`) the first run gave residuals of -630, -565, -631 and -564 ps at the same four phases, FDIV periods of 30 and 30 cycles and a duty of 50.05 %. The realigned edge comes about two cycles early at ff and about six late at ss, relative to tt. The release path through the static flops on ckc slips by whole cycles with the corner, which the note on the design lists as open.
