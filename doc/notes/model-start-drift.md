# Frequency drift after the start-up kick

Every DCO run starts from a 7 mA kick, and the frequency then creeps up for several nanoseconds: at mid-code and tt it reads 7.430 GHz at 1.3 ns, 7.434 GHz at 2.6 ns and 7.436 GHz at 5.8 ns. The code runs average the first nanoseconds (1.2 to 3.0 ns at the time), so they read about 4 MHz low, close to five tracking units. The first settling fits also took this creep for bank settling: a TRK step, which settles within a cycle, fitted a ratio of -0.25 with a time constant at the fit's bound of 1 us.

We now run the mid-code run to 6.5 ns. The ratio of its last nanosecond to its window frequency corrects every code frequency before the tank fit (window_bias), which assumes the same relative creep at every code. The settling runs step at 1.5 ns into the mid-code run's final codes, and their deviation is taken against the mid-code run itself, so the creep cancels. The first 0.8 ns after a step is left out of the fit, because the drivers' edges couple into the tank there: one cycle after the PVT step read 8.04 GHz.
