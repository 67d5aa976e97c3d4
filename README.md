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

Every figure below comes from the schematic (transistors, no layout), from one `signoff sim signoff/omelock.toml BENCH --corner CORNER` run of the bench named, made while this version was built. No figure here is from a whole `signoff run`: the one started on a clean clone at the end of this work had not finished when these figures were written. Corners: tt is 1.2 V and 25 C, ss is 1.14 V and 125 C, ff is 1.26 V and -40 C.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| dco_low, lowest frequency (GHz) | at most 7.32 | 6.792 | 6.646 | 6.899 | dco | met |
| dco_high, highest frequency (GHz) | at least 7.68 | 8.177 | 8.137 | 8.140 | dco | met |
| acq_overlap | at least 1.2 | 1.557 | 1.499 | 1.623 | dco | met |
| track_overlap | at least 1.2 | 3.643 | 2.862 | 4.598 | dco | met |
| tdc_step (ps) | at most 12 | 7.11 | 9.85 | 5.33 | tdc | met |
| iq_spacing, mean +- 3 sigma over 30 samples (deg) | 87 to 93 | 78.99 to 100.26 | 69.00 to 109.61 | 80.46 to 99.09 | div2 | missed, pending |
| lock_tt, lock_corners (loop.locked) | 1 | 1 | 0 | 0 | loop | lock_tt met; lock_corners missed at ss and ff, pending |
| power (mW) | at most 100 | 66.5 | (55.0) | (78.2) | loop (transistor run) | met (held at tt only) |
| model_agreement, jitter, bandwidth, peaking, cold_start, relock | | | | | model | not built, pending (the stretch rows ref_spur and jitter_stretch gate nothing) |
| logic_bench, slack, violations | | | | | logic, flow | not built, pending |
| tdc_far_sign (own row), sign for FDIV up to 3 ns off | 1 | 1 | 1 | 1 | tdc_far | met |
| realign_first_edge (own row, ps) | at most 133.3 | 113.6 | no figure | 115.4 | div30 | missed at ss, pending |
| realign_count (own row) | 1 | 1 | no figure | 1 | div30 | missed at ss, pending |

More figures of each block, with the runs that made them, are in the design notes (doc/notes/). The loop bench's two runs are described in the note Closed-loop bench in doc/. The rows that are not met, and every part of the specification that is not built yet, are listed in `signoff/pending`.

The loop figures come from one `signoff sim signoff/omelock.toml loop --corner tt,ss,ff` run. At tt the settling run (behavioural oscillator and dividers, transistor TDC, co-simulated logic) locked at 0.62 us and held lock to the end, and the ten transistor cycles counted 30 I cycles a period and pulled a -176 ps error to -64 ps with the tracking code moving the right way. At ss and ff the settling runs locked too, but the transistor runs did not close the phase; the design note on the stored codes at the corners gives the figures.

Other figures from the same runs:
- DCO: tracking unit 0.85 MHz, differential amplitude 1.03 V peak and start-up 1.3 ns at tt; the largest device voltage is 1.86 to 1.91 V, which is listed as open.
- TDC: decision within 1.45 ns of the FREF edge at tt and 1.95 ns at ss.
- Power at tt: DCO about 4 mW, div2 6.5 mW, the ten c2c with their lane loads 52 mW (divider bench, currents times 1.2 V).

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

Measured on the 8-core machine while other runs shared it, one ngspice thread a run, so the times are upper figures. signoff runs the benches side by side.

| Bench | Runs a corner | Time a corner |
|---|---|---|
| bias | 1 | 4 s CPU |
| dco | 1 (69 codes and a start-up run) | 10 to 11 min CPU |
| tdc | 1 (three sweeps) | 12 to 15 min CPU |
| tdc_far | 1 | about 2.3 min wall |
| div2 | 30 mismatch samples | 63 to 70 s CPU a sample |
| div30 | 1 (six phases) | about 15 min wall |
| loop | DCO search, then the settling run and the transistor run side by side | about 58 min wall: DCO search 5.5 min, settling run 20 min and transistor run 50 to 51 min of CPU |

The faults check reruns the tdc bench at every corner on a patched copy. CI aims at 30 minutes in the specification; with the loop bench alone near an hour a corner, a whole run is expected to take about 100 minutes, which is inside CI's 120-minute limit but not inside that aim.
