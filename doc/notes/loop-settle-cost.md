# Cost of the settling run

The first settling run (behavioural oscillator and dividers, transistor TDC, co-simulated logic) took about 14 s of CPU a reference cycle at tt, so the planned 170 cycles would have taken about 40 minutes.

Cause: the TDC holds about 1,100 PSP devices, and ngspice lowers trtol to 1 whenever XSPICE devices are present (it ignores `.options trtol`). With the 20 ps step ceiling we had set for the behavioural FDIV edge, the run took about 300 time points a cycle.

Fix:
- The step ceiling is 100 ps. The FDIV edge comes from a smooth function, and a step that jumps it is rejected by the truncation check of the buffer that follows.
- The phase step is 3 TDC steps, which settles inside the wide gear, and the run stops 16 cycles after the lock detector asserts at the earliest, 104 cycles in all.
- KLU is used for the transient (it breaks only .noise here), which saved about 10 %.
