# Retime block

## Design

Four static master-slave flops sample FREF, one on each of div30's half-rate phases, so between them FREF is sampled every half clock period. Flop k takes phase k as its clock and phase k + 2, its complement, as the complement clock. Its output fs k goes to synchroniser k in div30, which runs on the same phase.

Three more flops decide which sample caught FREF first. Flop k (k = 1, 2, 3) is clocked by fs k and takes fs k - 1. A sample that is not first rises half a clock period after the one before it, so the flop reads high, and it reads low only when sample k came first. sel1 is high when flop 2 or 3 reads low, and sel0 when flop 3 reads low or flop 1 reads low while flop 2 does not. The code is k when flop k alone reads low, 0 when none does, and the later of the two when two neighbouring flops read low, which happens when a sample resolves late (section Metastability).

| Port | Direction | Use |
|---|---|---|
| d | in | FREF |
| ph0 to ph3 | in | the half-rate phases from div30 |
| fs0 to fs3 | out | FREF sampled on each phase, to div30 |
| sel0, sel1 | out | the number of the sample that caught FREF first |

Six inverters delay each phase before it clocks its flop. The first four have 0.25 um devices, so the chain is short and switches little charge. The delay moves the sampling moment later by about the delay from a phase edge to fdiv in div30, less a quarter clock period, which centres the residual at tt. It is made of gates like that path, so it follows it over the corners in part (the results in the div30 design note).

The select flops have half a clock period of margin either way, because neighbouring samples rise half a period apart.

## Metastability

While the loop is unlocked FREF can land inside the aperture of any of the four flops. A late resolution of sample k moves its synchroniser's output later, and the select flop of sample k + 1 then sees the two samples closer than half a period, so flops k and k + 1 can both read low. For k = 1 and 2 the code then names sample k + 1, which caught FREF whole, and the trigger, the or of the four synchronisers, reaches the release flops on phase k + 1 no later than that sample's own. Sample 0 has no select flop, so a late sample 3 beside it leaves the code at 3 and the trigger up to a quarter clock period later than sample 3's own; that case was not run alone. An encoder that or-ed the two codes named sample 3 for samples 1 and 2, a phase neither caught; at one phase at ss that gave a residual of 390.8 ps, and with the later sample named the worst at ss is 258.6 ps (realignment attempts 14 and 15).

The code has to settle before div30's request falls. When it changes at the realigning edge and two samples rise close together, the select flop between them flips with little setup and resolves slowly: in scratch runs of the div30 bench's deck at ss the code reached div30's clock muxes up to 0.86 ns later than at other phases, and later the nearer FREF came to the phase at which the code turns. div30's three synchroniser stages give the code one half-rate period more than the two of its attempt 16 did (the note on the select switch at ss).
