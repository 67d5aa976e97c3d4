# Co-simulated reference source

The tracked FREF edges must start at the first realigned FDIV edge, whose time depends on the corner and on where the realignment fell on the I clock. A first pass to find it would cost about 7 minutes of CPU a corner (design review, R4-5), so the reference is a co-simulated source that watches FDIV at the TDC pin and places its tracked edges from the first realigned FDIV edge it sees, less the delay of its own kit inverters, which it times on its earlier edges.

We met two faults of ngspice 45 on the way.
- A Verilated source built with `--timing` aborted with a double free on its first time step. The shim frees its VerilatedContext at the end of its set-up and the timing code uses it later. The source is therefore compiled with Icarus (`iverilog -g2012`) and loaded through ivlng.
- With the Verilated logic and the Icarus source in one deck, ngspice crashed with a segmentation fault right after the operating point. Both instances registered irreversible 1 (ngspice warns of a duplicate value). Giving the source `irreversible=2` cured it.
- With an output delay of 1 ps, the transistor run logged "time reversal in Icarus Shim VPI" at each of the source's own edges. d_cosim cuts the analog step back to the source's edge when the edge is later than the step's start by more than the delay, and ngspice then asked for a time behind the source's. With a delay of 100 ps, longer than any time step, d_cosim schedules the edge without cutting the step, and no reversal was logged. The source times the extra delay with its inverters, so the tracked edges do not move.

In a standalone test with a PWL FDIV and the two kit inverters, the source saw the FDIV edge 2.2 ps after its crossing (one time step of 2.5 ps) and placed the tracked FREF edges at the pin within 0.4 ps of the intended time. The bridge that reads FDIV adds up to one time step, so the first tracked error carries up to about 2.7 ps of that jitter in the transistor run.
