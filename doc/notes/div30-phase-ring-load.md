# div30: phase ring loaded past its half period at ss

## Cause

The phase ring is a loop of four clocked inverters, each open for half a clock period (133 ps), and every stage must settle within that time. In the first run of the ring the phase buffers (1/0.5 um, then 2/1 um) gave phases of 0.11 to 0.89 V at ss, too slow for the counter clock buffer, which stayed below 0.15 V. With 2/1 um first buffer stages on the ring outputs the ring itself slowed past 133 ps a stage at ss and toggled every 345 to 525 ps instead of every 267 ps (scratch runs of the div30 testbench, schematic, one realignment).

## Fix

Each ring output drives a 1/0.5 um inverter, then 2/1 um and 4/2 um stages, so the ring sees one small gate and the phases are full swing at ss. Three inverters invert, so each phase is taken from the complementary stage.
