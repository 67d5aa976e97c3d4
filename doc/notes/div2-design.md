# Quadrature divide-by-two

## Design

The divider is a master-slave pair of CML latches on sg13_lv devices with rppd loads. It is AC-coupled to the tank nodes, so the DCO keeps its common mode at vdd and the latches get their own bias.

- Input coupling: 28 fF of cap_cmim on each side. This cap counts in the tank and stays under 30 fF.
- Clock amplifier: two NMOS CML stages (1 mA and 2 mA tails mirrored from ibias). Each stage biases its gates from a tap on its own load through a large rppd, and each is AC-coupled to the next, so no stage offset reaches the clock crossings. The first pair is 16 um wide, about half the coupling cap in gate capacitance, which gives the least timing error for its offset.
- Clock switches: the amplifier drives the switches of both latches through 300 fF, and the switch gates take their DC level from the ibias diode through 3 kohm. The latches have no tail mirror, because a three-level stack does not fit under 1.14 V with these thresholds.
- Latches: 16 um data pairs, 12 um hold pairs, 16 um switches and 480 ohm loads. The master takes Q inverted while ckp is high, and the slave copies I while ckn is high.
- Outputs: 20 fF of estimated wire on each of ip, in, qp and qn, for the route to five c2c inputs. I and Q carry exactly the same load.

Because the slave copies I half an input cycle after the master takes its value, Q follows I by a quarter of the output period from either start state. The start state only decides whether ip or in is high at a given tank edge.

| Port | Direction | Connection |
|---|---|---|
| ckp, ckn | in | tank nodes outp, outn |
| ip, in | out | I, to five c2c inputs |
| qp, qn | out | Q, to five c2c inputs |
| ibias | in | 100 uA from the bias block into the diode NMOS |
| vdd, vss | supply | |

## Testbench

The divider bench drives ckp and ckn with 7.5 GHz sines of 0.5 V a side about vdd through 165 ohm each, half the tank's parallel resistance at tt. The amplitude follows the DCO bench, whose tank settles to 1.025 V (tt), 1.061 V (ss) and 1.041 V (ff) of differential peak amplitude at mid code, and must be changed with it. The bias block feeds div2 and the two groups of five c2c exactly as in the top level. div2 drives ten c2c: lanes 0 to 3 on I and on Q with a lane_load on both outputs of each, one I buffer whose out and outb each drive an sg13g2_inv_4 and 10 fF (div30 clocks), and one Q buffer with 10 fF on each output and no block behind it, as in the top level. The lane_load fixture holds the clock devices of one StrongARM sampler and 100 fF of wire.

The transient runs 8 ns with a 2 ps step. The post script measures from 4.5 ns, after the bias loops and coupling caps have settled (the ss corner is the slowest).

| Figure | Definition |
|---|---|
| iq_spacing_deg | mean delay from each rising edge of lane0_i to the next rising edge of lane0_q at vdd/2, in degrees of the I period, wrapped into (-180, 180]. Q leading I reads near -90. |
| duty_pct | high time of lane0_i at vdd/2 over its period |
| swing_in_v | differential peak-to-peak voltage across ckp and ckn |
| div2_current_ma | mean vdd current of div2 over whole I periods |
| c2c_current_ma | mean vdd current of the ten c2c, lane loads included |

The post script fails the run when the I period is not two tank periods within 1 %, when fewer than seven I edges follow the start-up, or when the cycle-to-cycle spacing spreads over more than 3 deg.

## Results

Schematic, `signoff sim signoff/omelock.toml div2 --corner CORNER` with the row's 30 fixed-seed mismatch samples, and with `--samples 0` for the nominal column. The c2c is the design in its own note (attempt 5 in the divider's attempts record). Currents and duty are means over the 30 samples.

| Corner | Nominal iq_spacing_deg | Mismatch mean | Mismatch sigma | Mean +- 3 sigma | duty_pct | swing_in_v | div2_current_ma | c2c_current_ma |
|---|---|---|---|---|---|---|---|---|
| tt | 90.00 | 89.63 | 3.55 | 78.99 to 100.26 | 51.1 | 1.963 | 5.38 | 43.7 |
| ss | 89.99 | 89.30 | 6.77 | 69.00 to 109.61 | 50.5 | 1.961 | 5.07 | 36.5 |
| ff | 90.00 | 89.77 | 3.11 | 80.46 to 99.09 | 50.5 | 1.964 | 5.87 | 49.8 |

Every one of the 90 runs gave its figures, so the divider and the buffers work at every corner under mismatch. The widest run is ss sample 30 (65.7 deg, 43.3 % duty on lane0_i). A 30-sample corner took 1895 s (ss), 2057 s (tt) and 2100 s (ff) of CPU, about 63 to 70 s a sample including the post script (user time of the signoff sim command, one ngspice thread a sample).

The row asks for mean +- 3 sigma within 87 to 93 deg at every corner. It is missed at every corner. Most of the spread comes from the edge mismatch of the two c2c of the lane, and the attempts and their figures are recorded in the divider's attempts record.

Power is above the first estimate of 5 mW for div2 and 1.5 mW for each c2c. The clock amplifier takes 3 mA because a stage of these devices gains only 1.3 to 1.5 at 7.5 GHz.
