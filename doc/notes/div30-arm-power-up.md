# div30: no realignment in the loop bench at tt and ss with attempt 15

## Cause

Attempt 15 of the div30 realignment attempts record met the div30 bench at every corner, but in the clean-clone CI run of c3a8c19 (CI7) the loop bench's transistor runs at tt and ss gave no tracked FREF edge: FDIV ran freely (tt rising edges at 7.92, 15.92 and 23.92 ns) and did not realign on the FREF edge at 12.18 ns. At ff it realigned and locked.

A copy of the tt transistor deck stopped at 26 ns, with the arm control's nodes written (scratch run, extracted DCO and schematic blocks), showed why. The operating point left trig and done high and en low. The request is en and not done and not trig, so it needs done low when en rises. done clears only on a rising trig while en is low, and before arm rose the loop bench's FREF gives only three 0.5 ns pulses and one whole period: their 0.5 ns low gaps reached trig as low pulses of 80 and 100 ps, which the kit flop did not take as clock edges. en rose at 10.10 ns on the first whole falling trig, done was still high, and the request never rose. The div30 bench clears the arm control with a FREF pulse of 1 ns high and 1 ns low before arm rises (the note on the div30 bench's arming), so it never met this state. At ff the same deck's trig had whole edges early enough.

The same state can follow a real power-up, where the logic may arm div30 on the first cycles after reset.

## Fix

done's reset input is en instead of vdd, so done is held low while en is low and a done left high by the power-up cannot block the first request. en still clears on the first falling trig after arm falls, and done now clears with it instead of a FREF cycle later. en falls before done, so the request cannot pulse. The same 26 ns deck then realigned: FDIV rose at 20.186 ns against FREF at 20.184 ns.
