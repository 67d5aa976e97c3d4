# Omelock

Omelock is a quadrature clock IP for a four-lane 15 Gb/s serial receiver on IHP SG13G2 (1.2 V CMOS). It is an all-digital PLL: an LC DCO locks at 7.5 GHz to a 125 MHz reference, a CML divide-by-two makes 3.75 GHz I and Q clocks, and CML-to-CMOS buffers drive the quarter-rate samplers of four lanes. The DCO has three capacitor banks that the logic steps in turn: a 5-bit PVT bank, a 5-bit acquisition bank and a 16-unit tracking bank under a type-II loop filter. A vernier TDC measures the divided clock against the reference, and the logic runs on the reference clock.

```
 FREF 125 MHz --+------------------------------------------+ clk
                |                                          v
                |   +--------+ FREF_R            +------------------+ PVT[4:0] ACQ[4:0] TRK[15:0]
                +-->| retime |-------+           |      logic       |---------------------------+
                |   +--------+       |    arm    | (loop filter on  |<--+ TDC word                |
                |     ^ Qb           v   +-------|  FREF, registers)|   |                         v
                v     |         +---------+      +------------------+   |      coil  +-------------+
            +-------+ |         |  div30  |<-- I (CMOS)                 |      (pi)--|     dco     |
            |  tdc  |<)- FDIV --|  TSPC   |                             |            |   7.5 GHz   |
            +-------+ |         +---------+                             |            +-------------+
                |     |                                                 |                   | AC-coupled
                +-----)-------------------------------------------------+                   v
                      |                                                              +-------------+
                      +-- c2c x10 (5 on I, 5 on Q) <------------- I, Q 3.75 GHz -----|    div2     |
                          8 to lane samplers, 1 to div30, 1 to retime                |    (CML)    |
                                                                                     +-------------+
 bias (beta multiplier): tail currents of dco, div2 and c2c
```

## Results

RESULTS

## Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog 13, Python 3.11, and `signoff`, the project's sign-off tool, which must be on the PATH. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

On a fresh machine, the main job (install, build, tests and the whole sign-off run) is:

```
bash .ci/run
```

The tests alone (measurement code, the loop filter against its bit-true copy in Icarus, and the co-simulation library in ngspice), after `make setup` has installed the Python packages:

```
make test
```

While designing, one bench runs at one corner with `signoff sim signoff/omelock.toml BENCH --corner tt`, and `make benches CORNER=ss` runs every block bench at one corner.

## Contents

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block (dco, div2, c2c, div30, tdc, retime, bias) and the top level, omelock.spice |
| models/coil.spice | the coil's pi model (Q = 10), kept outside the DCO cell |
| rtl/ | the logic in SystemVerilog and its co-simulation wrapper |
| benches/ | plain ngspice decks, the lane sampler fixture and the behavioural divider model of the settling run |
| omelock/ | measurement code of the benches, the bit-true copy of the loop filter and the loop bench |
| tests/ | pytest tests of the above, the cocotb test of the logic, and the planted fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the register map, design notes and recorded attempts |

## Bench run times

TIMES
