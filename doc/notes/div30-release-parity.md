# div30: first edge depended on the phase of t

## Cause

To move the first FDIV edge by one cycle we tried holding t high, not low, for the cycle between the flush and flush2. In the tt deck (schematic, four phases) the residual moved by five cycles where the bit-level copy said three. The copy had the counter taking flush2 from before the edge of t, but t reaches the counter well after flush2 changes on the same ckc edge. With t held high, t rises on the release edge or on the edge after, depending on its phase during the flush, and a copy that follows the circuit gives two first edges two cycles apart.

## Fix

t is held low again, so it has no rising edge while flush2 falls and the counter order does not matter at the release. The cycle was moved instead by taking fi on the falling edge of t and fj on the rising edge, and the set and reset decodes moved by one step. The copy now gives the first edge exactly 20 cycles after the release from all 2048 states.
