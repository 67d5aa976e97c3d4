# div2: too little clock swing at the switches

## Cause

The coupling caps count in the tank, so they stay under 30 fF. Driven straight from them, the clock switches of both latches (60 fF of gate on each side) received about 30 % of the 0.225 V tank swing, about 70 mV. A latch needs about 150 mV on its switches to toggle at 7.5 GHz.

## Fix

A two-stage CML clock amplifier sits between the coupling caps and the latches. The first stage is sized for a gate of about half the coupling cap, which gives the least timing error for a given offset. Each stage is AC-coupled and biases its own gates from a tap on its load, so a stage offset does not reach the clock crossings. Note that the gain of each stage at 7.5 GHz is only 1.3 to 1.5 with these devices, which sets the current of the amplifier.
