# Retime flop

## Design

The retime flop is a static master-slave flop (transmission gates with clocked keepers) that samples FREF and gives FREF_R to div30. Its clock is Qb from the Q-side c2c. Four inverters delay the clock, and the flop samples on the rising edge of the delayed Qb. The slave inverter drives fref_r, which only loads one transmission gate in div30, so the output inverter is small (1/0.5 um) and the slave gate large (1 um) to keep the latency after the sampling moment short.

| Port | Direction | Use |
|---|---|---|
| d | in | FREF |
| ck | in | Qb, CMOS from a c2c outb |
| q | out | FREF_R to div30 fref_r |

The clock delay sets the realignment residual, not the retime flop itself. The residual is centred when the flop samples half a ck period away from the moment FDIV rises after its ck edge. Qb rises about 188 ps after I in the div30 testbench. With fdiv taken from flop 14 inside the ring, FDIV rose about 125 ps after a ck rising edge at tt and six inverters placed the sampling moment (the note on the off-centre residual gives the sweeps). The output flop outside the ring now gives fdiv about 71 ps after its ck edge at tt (phase 0 of a tt testbench run), 56 ps earlier, so two inverters were taken out to move the sampling moment by about the same amount.

FREF_R must arrive between two ck rising edges, away from both, because div30 samples it on the first one after it. The testbench writes fref_r and ck_qb, and the arrival is given with the results in the div30 note. The clock delay grows at ss with everything else, so fref_r moves later against the I edges by roughly the whole growth of the latency.

A static flop is used because a TSPC output dips in every cycle it stays high. Those dips crossed mid-rail on fref_r in the first cut.

## Metastability

While the loop is unlocked FREF can land inside the aperture of the flop. If the flop resolves in either direction, the realignment lands at one end of the residual sawtooth, so both outcomes are acceptable. We have not simulated a late resolution, nor one that carries into the div30 synchroniser.

## Latency

These figures are for the six-inverter clock delay and have not been repeated with four. Standalone deck, schematic, retime flop alone with its clock from two sg13g2_inv_2 and one kit inverter on q. Times from the Qb rising edge at mid-rail, FREF 14 to 21 ps ahead of it. The deck is a scratch characterisation and is not kept in the project.

| Corner | ckb falls | ckd rises | q rises, old output stage | q rises, current output stage |
|---|---|---|---|---|
| tt | 149 ps | 184 ps | 252 ps | 235 ps |
| ss | 212 ps | 261 ps | 362 ps | 351 ps |

ff has not been run in this deck. In the div30 testbench at ss (phase 0, current retime flop, with a div30 variant that was later removed) fref_r rose 339 ps after the sampling Qb edge and 8.9 ps before an I rising edge. The note on fref_r near a ck edge at ss keeps this open.
