# Cost of the closed-loop runs

The first settling run (behavioural oscillator and dividers, transistor TDC, co-simulated logic) took about 14 s of CPU a reference cycle at tt, so the planned 170 cycles would have taken about 40 minutes. The first transistor run advanced about 2 ns a minute.

Cause: ngspice lowers trtol to 1 whenever XSPICE devices are present, and it ignores `.options trtol` for them. The truncation check then held the TDC run to about 300 time points a reference cycle and the transistor run to about 100 points a DCO cycle, twice the 50 we use in the block benches. All node vectors were also kept in memory (2 GB for the transistor run).

Fix:
- `set xtrtol=7` restores the default trtol in the transistor run, which then steps at its 50-steps-a-cycle ceiling as the DCO search does. In a 20 ns TDC test this cut the points from 672 to 283. The settling run keeps trtol at 1 (see the note on the behavioural FDIV edge).
- The runs save only the vectors the measurements read.
- The settling run's step ceiling is 100 ps. The FDIV edge comes from a smooth function, and a step that jumps it is rejected by the truncation check of the buffer that follows.
- The settling run's phase step is 3 TDC steps, which settles inside the wide gear, and the run lasts 104 cycles, enough for the lock detector's 64 cycles and 16 held cycles after it.
- KLU is used for the transient runs (it breaks only .noise here), which saved about 10 %.
- The transistor run writes its preset on four short FREF cycles of 3 ns and arms the realignment at 14 ns, so it ends at 112 ns instead of 132 ns. With the step ceiling every nanosecond costs the same, about 27 s of CPU at tt.
