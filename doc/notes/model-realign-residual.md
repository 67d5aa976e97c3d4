# Model: the realignment residual was assumed

## Cause

The model bench took the first realigned FDIV edge as a sawtooth of half an output period centred on FREF at every corner, an assumption, because a div30 run inside the model bench was thought too costly. Every band-search and acquisition step of the sequencer arms div30 and reads the first realigned edge against FREF, so the cold start, relock and drift cases depend on that edge. The div30 bench gives -66.3 to 90.1 ps at tt, -705.9 to -550.0 ps at ff and no FDIV edge within a FREF period of the first realignment at ss. With the assumption the model rows passed at every corner. The loop bench could not show the fault either, because its reference source times the tracked edges from the first realigned FDIV edge that it sees.

## Fix

The model bench runs the div30 bench's residual sweep at its own corner on a fifth worker and takes the residual's centre and span from its least and greatest first edge. Where that run gives no realigned edge, the bench runs no cold start, relock or drift case, and bandwidth and peaking are printed under their row names only after a cold start has settled. In the check runs of the model bench on this design every model row is met at tt, and cold start, relock, bandwidth, peaking and drift in lock fail at ss and ff. The own rows realigned_cold_start and realigned_relock hold the settling with the measured residual. The divider itself is not mended (realignment attempts record).
