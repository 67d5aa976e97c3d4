# div2: latches lost their state

## Cause

The first latches were sized for an NMOS threshold of about 0.4 V. The sg13_lv NMOS needs about 0.7 V of gate-source voltage for 45 uA/um at 0.13 um, so the three-level stack (data pair, clock pair, tail mirror) left the tail at 0.09 to 0.14 V. The tails sat in triode, the latch currents fell to about 1 mA, and the cross pairs had a loop gain below one. After the start state was forced, the I and Q differences decayed to zero within 70 ps and the divider rested at its balanced point.

## Fix

The tail mirrors were removed from the latches. Each latch now has tail-less clock switches to vss, so the data pair keeps the headroom. The load resistors were raised to 480 ohm so that the hold pair gain stays above one at ss.
