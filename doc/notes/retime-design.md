# Retime flop

## Design

The retime flop is a static master-slave flop (transmission gates with clocked keepers) that samples FREF and gives FREF_R to div30. Its clock is Qb from the Q-side c2c. Six inverters delay the clock, and the flop samples on the rising edge of the delayed Qb. The slave inverter drives fref_r.

| Port | Direction | Use |
|---|---|---|
| d | in | FREF |
| ck | in | Qb, CMOS from a c2c outb |
| q | out | FREF_R to div30 fref_r |

The clock delay sets the realignment residual, not the retime flop itself. FDIV rises about 125 ps after a ck rising edge at tt, and the residual is centred when the flop samples half a ck period away from there, about 10 ps before an I rising edge. Qb rises about 188 ps after I in the div30 testbench, so the sampling moment must lie about 70 ps after the Qb edge. The note on the off-centre residual gives the sweeps that placed it.

FREF_R must arrive between two ck rising edges, away from both, because div30 samples it on the first one after it. The testbench writes fref_r and ck_qb, and the arrival is given with the results in the div30 note.

A static flop is used because a TSPC output dips in every cycle it stays high. Those dips crossed mid-rail on fref_r in the first cut.

## Metastability

While the loop is unlocked FREF can land inside the aperture of the flop. If the flop resolves in either direction, the realignment lands at one end of the residual sawtooth, so both outcomes are acceptable. We have not simulated a late resolution, nor one that carries into the div30 synchroniser.
