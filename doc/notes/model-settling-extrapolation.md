# Settling amplitude extrapolated back to the step

At ss the first fit of the PVT step gave a time constant of 0.13 ns and a ratio of -5055: a deviation of about 220 GHz at the step, decaying within a fraction of a DCO cycle. The fit ran over the trace from 0.8 ns after the step and extrapolated its amplitude back to the step, so a fast decay seen only in its tail became a huge jump. In the plant every PVT or ACQ change then moved the FDIV edge by tens of DCO cycles, and cold start and relock never settled at ss (model bench at ss).

The amplitude is now taken at the start of the fitted part, 0.8 ns after the step, and the plant starts the decay from it. The same ss run then gave a ratio of -12.9 with 0.13 ns, cold start in 3.58 us and relock in 0.17 us. What happens inside the first 0.8 ns, where the drivers' edges couple into the tank, is not modelled.
