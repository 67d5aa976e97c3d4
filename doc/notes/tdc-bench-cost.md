# TDC bench cost

The first TDC netlist had a two-inverter buffer between every line node and its flop and a keeper on every flop output, about 1,160 devices. One event of that netlist took 13 s of CPU at tt, so the planned sweep of about 130 events at an 8 ns cycle would have taken close to half an hour a corner. With the PSP models each device costs about 10 us an iteration, and the line edges need a step limit of about 10 ps (see the note on the default time step), so the cost follows the device count and the simulated time.

We made these changes to the cell:
- The tap buffers went, and each flop data pin carries two dummy gates instead, so that both lines of a stage see the same load. The keepers went as well, which leaves q dynamic during the low half of FREF.

The TDC is now about 710 devices, about 32 ms of CPU a time step. The first bench with this cell made three runs (a coarse sweep and a fine sweep at a 2.2 ns cycle, and a hold run at 8 ns) and took 12 to 15 minutes of CPU a corner, which the planted fault repeated at every corner after every other run.

The bench now makes one run:
- The events overlap, 0.67 to 0.76 ns apart, and each stage is read on its own clock (see the note on the TDC sweep with overlapping events).
- The 2 ps steps cover only the window of the step figure, and the rest of the range is swept in 8 ps steps, 101 events in all.
- The hold at the real 8 ns cycle is left to the tdc_far bench, which reads every word 4 ns after its FREF edge anyway.
- The clock trains come from behavioural sources of time. The first overlapped run used pwl sources, whose 940 corners are breakpoints; it took 9,367 time steps for 61.5 ns, against 6,150 at the 10 ps limit, and the same deck with behavioural sources ran at the limit.

The CPU of each corner is in the results of the TDC design note.
