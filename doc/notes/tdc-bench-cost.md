# TDC bench cost

The first TDC netlist had a two-inverter buffer between every line node and its flop and a keeper on every flop output, about 1,160 devices. One event of that netlist took 13 s of CPU at tt, so the planned sweep of about 130 events at an 8 ns cycle would have taken close to half an hour a corner. With the PSP models each device costs about 10 us an iteration, and the line edges need a step limit of about 10 ps (see the note on the default time step), so the cost follows the device count and the simulated time spent on edges.

We made these changes:
- The tap buffers went, and each flop data pin carries two dummy gates instead, so that both lines of a stage see the same load. The keepers went as well, which leaves q dynamic during the low half of FREF.
- The transfer runs use a 2.2 ns cycle with a 0.6 ns FREF pulse, so the falling edges travel the lines at the same time as the rising ones. Only a short hold run uses the real 8 ns cycle, at a 50 ps step limit.
- The coarse sweep uses 24 ps steps, with 12 events in all, and only the fine window is swept at 2 ps.

The TDC is now about 710 devices. The CPU per corner is given in the results of the TDC design note, and it is still above the 5 minutes planned for this bench.
