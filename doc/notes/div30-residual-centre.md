# div30: realignment residual off centre

## Cause

The first complete design had the retime flop sampling FREF on the rising edge of Qb behind two inverters, div30 sampling fref_r on ck rising edges, and a preset count of 25 cycles. Three phases of the div30 testbench at tt (schematic) gave first-edge offsets of +234, +14 and +61 ps at I phases of 110, 156 and 203 ps after FREF. Fitted to a sawtooth of one ck period, the centre of the residual was between +100 and +147 ps, so the worst phase could reach 280 ps against the specification's TV/2 = 133 ps.

A second attempt sampled on the falling edge of Qb, with the div30 synchroniser on ck falling edges and a count of 24. Three phases at tt (+238, +280 and +57 ps at I phases of 113, 155 and 199 ps) put the centre between +147 and +191 ps, so the sampling moment had moved the wrong way.

## Fix

The offset follows the I phase one for one between two jumps, and the jump sits where FREF crosses the effective sampling moment of the retime flop. The second attempt placed that moment about 90 ps after an I rising edge, and a centred residual needs it about 10 ps before one (half a ck period from the FDIV edge, which comes about 125 ps after its ck edge). The retime flop was then moved back to the rising edge of Qb, behind four inverters, to put the moment about 70 ps after the Qb edge. fref_r then arrives between two ck rising edges, so the div30 synchroniser went back to ck rising edges. The count stayed at 24 cycles.

That third variant, measured at three distinct phases at tt (offsets of +166, -55 and +123 ps at I phases of 38, 83 and 261 ps), still had its centre between +33 and +78 ps. The clock delay now has six inverters, and the two output inverters were removed so that fref_r keeps its place between the ck rising edges.
