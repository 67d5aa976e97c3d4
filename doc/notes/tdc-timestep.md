# TDC words garbled by the default time step

The first TDC bench ran at a 500 ps step limit and left the step to ngspice's truncation-error control. The words came out with bubbles (10010000... at -110 ps) and stage thresholds scattered by tens of picoseconds, and the measured pin phases of a train stepped by exactly 12 ps moved by 7 to 14 ps. With the PSP models the error control accepted steps of 20 to 50 ps across the line edges, so each line accumulated tens of picoseconds of error.

We ran one event of the same TDC in a scratch copy of the testbench at step limits of 1, 4, 8, 10 and 100 ps. Against the 1 ps run, the difference between the FREF and FDIV lines after 15 cells was off by 0.1 ps at 4 ps, 0.2 ps at 8 ps, 0.6 ps at 10 ps and 39 ps at 100 ps. Tightening trtol to 1 or 2 with a 20 to 100 ps limit still left 1 to 3 ps.

The transfer sweep now uses a 10 ps limit. The tdc_far bench, which reads only saturated words and times the decision to tens of picoseconds, uses 50 ps.
