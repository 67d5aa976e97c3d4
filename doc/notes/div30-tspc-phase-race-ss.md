# div30: TSPC phase stages race at ss

## Cause

In attempt 12 tc was a TSPC stage on I taking the complement of ta, and tb and td were TSPC stages on Ib taking ta and tc. A TSPC stage keeps listening to its input during its evaluation, since its first stage is pulled down by the input without a clock. At ss ta changed about 120 to 150 ps after the I edge (scratch runs of the div30 testbench, schematic, clocks only): for tc that is inside the evaluation that follows the same edge, and for tb and td it is just before or after the Ib edge 133 ps later. tc stayed below 0.7 V and the phases stopped. A stage that samples another half a clock period after that stage's own edge has 133 ps less the clock-to-output delay, which TSPC does not give at ss.

## Fix

The phase stages are clocked inverters in a ring (attempt 13). A clocked inverter is transparent while its clock is high, so an input that arrives late only delays the output, and each stage's input changes while that stage is closed.
