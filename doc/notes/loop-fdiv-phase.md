# Behavioural FDIV half a period off FREF

The first settling run on the behavioural oscillator drove TRK to 0 at once and left it there. The phase error read from the edges was about -3.9 ns for every cycle.

Cause: the behavioural divider started its phase at t = 0, while the first FREF edge of the deck is at 4 ns. FDIV therefore led FREF by half a reference period, the TDC saturated early, and the integrator held (as it must on a saturated TDC) with TRK on the rail.

Fix: the model takes the time of the first FREF edge (parameter t0), so its initial lag is the phase step alone. The next run started with FDIV 35 ps late and moved TRK up, which is the correcting direction.
