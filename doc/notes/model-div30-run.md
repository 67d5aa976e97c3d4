# div30 run without an FDIV edge

We meant to take div30's edge jitter from a short transient of the divider alone (for the FDIV slew) and a .noise run with its clock at mid-supply. In the standalone transient at tt, clocked at 3.75 GHz through kit inverters and armed with an FREF_R pulse train, FDIV stayed high for 14 ns. The synchroniser's first flop (b) rose once at 4.1 ns and did not follow FREF_R after that, so the preset never took and the ring stayed in an illegal state.

The divider was being reworked during this work (R3-4, the self-correcting ring), and the run cost about 40 s of CPU for an edge that is low-passed by the loop, so we did not chase the cause in the cell.

The model now takes div30's FDIV edge jitter as sqrt(2) times the c2c's, the c2c that clocks it plus one stage like it. This is an assumption and the bench says so on stderr. Its share of the jitter is 0.05 ps at tt. Once the ring presets reliably on its own, the run should come back.
