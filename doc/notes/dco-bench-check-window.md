# DCO bench: check window too short for a slow DCO

## Cause

The hold and step runs are read over a 0.6 ns window starting 8 ns after the step, and the frequency over that window asked for four rising edges. Below about 6.7 GHz the window can hold only three, depending on the phase. The extracted DCO at ss runs at 6.49 GHz with every bank at full capacitance, and its first run at ss (extracted layout, commit f4172e8) failed in the post script with "3 rising edges from 8.25e-09 to 8.85e-09 s, need 4". The schematic never ran that slow, so no earlier run showed it.

## Fix

The check window asks for three rising edges, two whole periods, which still reads a 6.3 GHz tank to within 1e-4 in the tests. A longer window would have changed the settling figure's meaning and cost 2.6 ns of transient a corner. The sweep runs keep four edges over their 0.8 ns window. We ran the post script again on the same run's files, and the ss figures in the note on the extracted DCO come from that.
