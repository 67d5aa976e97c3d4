# div30: realignment at ss

The rows realign_first_edge and realign_count at ss. Every attempt below is a schematic run of the div30 testbench at ss (1.14 V, 125 C, slow devices and passives), in a scratch deck with the internal nodes written or through the command bench, four realignments a quarter period apart.

| Attempt | Design | Result at ss |
|---|---|---|
| 1 | Count at the clock rate: TSPC divide-by-three and divide-by-five with a complement inverter in each loop, terminal-count flop, toggle flop for fdiv | divide-by-five ran with a period of six and divide-by-three with a period of two; no 30-cycle period |
| 2 | Half-rate counter behind a gated clock (ckc and a latched enable) | the enable latch reached 0.55 V in its 100 ps window; runt clock pulses, counter stepped on full-rate edges |
| 3 | Half-rate clock from a static toggle flop | half-rate clock period of three cycles instead of two |
| 4 | Half-rate clock from one TSPC stage, h decoded through three gates | counter correct, h missed its set by a setup margin of about 60 ps; fdiv stopped after one period |
| 5 | h decoded through two gates (the committed design at tt) | counts of 20 and 30 cycles; residuals 1548, -3720, -3789 and -3719 ps; in the internal-node run the realigned edge came 1551 ps late, flush2 took the release one cycle late and trig reached the flush flop 13 ps after a clock edge |
| 6 | Attempt 5 with the last synchroniser stage moved onto ckc after the mux, a fast nor for the release, and 2 um gates in the ckc-domain flops (not committed) | residuals 1292, -3978, 1291 and -3435 ps, FDIV periods of 18, 30 and 30 cycles; at tt the same change moved the residual one cycle earlier (-231 and -298 ps) |

The rows stay unmet at ss. What the runs show is that every static flop on ckc (flush, flush2, trig) needs about 150 ps from clock to output and more than 100 ps of setup at ss, so a flop followed by one gate does not fit in 267 ps. A next design should keep the release path in TSPC stages like the toggle stage, or move the release onto the half-rate clock with a known phase.

At ff the committed design (attempt 5) keeps its count (30 and 30 cycles, 50.05 % high) but its realigned edge comes about two cycles early: residuals of -630, -565, -631 and -564 ps in the first run of the bench, so realign_first_edge is missed at ff too, by the same mechanism.
