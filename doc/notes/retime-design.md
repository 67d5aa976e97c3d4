# Retime block

## Design

Two static master-slave flops sample FREF, one on Q and one on Qb, so between them FREF is sampled every half period of the 3.75 GHz clock. fref_r is the or of the two, so it rises a fixed delay after whichever of the two edges caught FREF first. A third flop, clocked by the Q sample, takes the Qb sample: it is high when Qb caught FREF first, since the two samples then rise half a period apart in that order. That bit is sel, and div30 uses it to run its counter on Ib or I.

| Port | Direction | Use |
|---|---|---|
| d | in | FREF |
| ckq, ckqb | in | Q and Qb, CMOS from one c2c |
| q | out | fref_r to div30 |
| sel | out | high when the Qb sample caught FREF first |

Two inverters delay both sampling clocks. The delay moves the sampling moment later by about the delay from a ckc edge to fdiv in div30, which centres the realignment residual and makes it follow that delay over the corners. The select flop has half a period of margin either way, because the two samples always rise half a period apart.

The flops take the sampling clocks directly as complementary pairs (Q and Qb), so they have no local clock inverters.

## Metastability

While the loop is unlocked FREF can land inside the aperture of either flop. A late resolution of the first flop moves fref_r later, and the select flop then sees the two samples closer than half a period. We have not simulated a late resolution.
