# DCO

The DCO is an NMOS cross-coupled LC oscillator. A 160/0.13 um pair (xm1, xm2) sits on a tail mirror that copies the 100 uA from the bias block's iout0 by 35, and the coil's centre tap is on vdd, so both drains swing around vdd. The coil (models/coil.spice) is outside the cell and connects at outp and outn. Three banks load the tank: PVT and ACQ are 5-bit binary switched MIM banks, and TRK is 16 thermometer units of MOS varactors.

## Ports

| Port | Direction | Level |
|---|---|---|
| outp, outn | tank | centre tap on vdd through the coil |
| pvt0..pvt4 | in | high connects the capacitor (lower frequency) |
| acq0..acq4 | in | high connects the capacitor (lower frequency) |
| trk0..trk15 | in | high sets the unit to its least capacitance (higher frequency) |
| itail | in | 100 uA sourced into the diode (xmb) |
| vdd, vss | supply | |

The top level drives pvt and acq through sg13g2_inv_1 and trk through sg13g2_buf_1, so a higher code gives a higher frequency in every bank. The testbench does the same.

## Coil

The pi model has 0.51 nH and 2.1 ohm in each half of the winding and 30 fF with 2.5 kohm to ground at each end for the substrate. An AC check of the model alone gives 0.99 nH differential and Q = 10.1 at 7.5 GHz (ngspice, model only).

## Banks

Every switched bit is a MIM from each tank node to its own node (a and b), with one NMOS switch between the two nodes. The switch only sees the differential signal, so one device serves both sides. The step a side is Cu^2 / (Cu + Cx), where Cx is the open-switch capacitance of the node, about 0.45 fF a micron of switch width from a fit to the bank sweeps. The open nodes are held at vdd by a weak PMOS and the closed ones at vss by a weak NMOS, both gated by the bit, so no inverter or resistor is needed in the cell.

| Bank | Unit | Sizes | Intent |
|---|---|---|---|
| PVT | 5 bits, binary | MIM 17.1 fF x 2^k, switch 19 um x 2^k (about) | about 40 MHz a step |
| ACQ | 5 bits, binary | MIM 2.1 to 17.3 fF, switch 8.6 um for the LSB, then 1.7 to 18.5 um | about 3 MHz a step |
| TRK | 16 units | 2.1 fF MIM in series with a 0.15/0.13 um rfmode NMOS varactor, gate held at vdd by a 0.15/1 um PMOS | under 1 MHz a unit |

Note that a minimum varactor placed straight on the tank gives about 0.6 fF a side between its states (small signal at 7.5 GHz, tt), about five times the 0.12 fF that 0.5 MHz needs. The series MIM divides it down. The ACQ LSB is set by its switch width because the smallest MIM (1.14 um square, 2.1 fF) is already three times the step.

A 25 fF differential MIM trims the top of the range. Two 10 fF capacitors stand for the tank route along the banks.

## Testbench

The DCO bench loads the tank with the div2 cell and feeds itail and the div2 bias from the bias cell. Each div2 output carries 5 fF for the c2c input. One ngspice run steps the codes with alterparam and reset:

- every PVT code at ACQ 16 and TRK 8;
- every ACQ code at PVT 16 and TRK 8;
- TRK 0, 4, 8, 12 and 16 at PVT 16 and ACQ 16 (all TRK units are the same device, so the span and mean gain need no more);
- all banks at full capacitance (0, 0, 0) and at least capacitance (31, 31, 16).

Each code starts from a 7 mA, 60 ps current kick across the tank, which starts it near its final amplitude, and runs 1.5 ns with a 2.5 ps maximum step. The post script (omelock.dco) takes the mean period of the rising zero crossings of v(outp) - v(outn) after 0.7 ns. Note that the frequency depends on the amplitude (up to about 0.3 % between the kick and the settled swing), so the measuring window must start after the envelope settles. The script prints drift_mhz, the largest change of frequency between the two halves of the window over all codes, as a check on this.

A separate mid-code run starts from a 20 uA kick and runs 8 ns for the amplitude (half the peak-to-peak value of v(outp) - v(outn) over the last 1 ns) and the start-up time (first half-cycle peak at 90 % of that amplitude, counted from the kick). The post script fails the run if the amplitude is still moving at the end.

vmax_v is the largest voltage between any two terminals of the pair, the tail, the PVT and ACQ MSB switches and the first TRK varactors, over every code. The script writes dco_codes.txt (pvt, acq, trk, frequency) in the run folder, and its functions read_codes and read_written_codes return the same table for the loop bench.

## Results

Schematic, `signoff sim signoff/omelock.toml dco --corner CORNER`, one run a corner, with the div2 and bias cells as they stood in cells/ at the time of the runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (limit at most 7.32) | 6.792 | 6.646 | 6.899 |
| fmax_ghz (limit at least 7.68) | 8.177 | 8.137 | 8.140 |
| f_mid_ghz | 7.429 | 7.331 | 7.472 |
| acq_span_per_pvt_step (limit at least 1.2) | 1.557 | 1.499 | 1.623 |
| track_span_per_acq_step (limit at least 1.2) | 3.643 | 2.862 | 4.598 |
| pvt_step_mhz (mean) | 41.6 | 44.9 | 37.2 |
| pvt_step_max_mhz | 51.0 | 55.8 | 44.8 |
| acq_step_mhz (mean) | 2.56 | 2.70 | 2.34 |
| acq_step_max_mhz | 3.75 | 4.65 | 2.99 |
| trk_unit_mhz (mean) | 0.854 | 0.833 | 0.860 |
| amplitude_v (peak differential, mid code) | 1.025 | 1.061 | 1.041 |
| startup_ns | 1.26 | 1.41 | 1.18 |
| vmax_v | 1.856 | 1.855 | 1.908 |
| drift_mhz | 5.2 | 8.1 | 3.6 |
| CPU of the run (s, user time of the signoff sim command) | 604 | 592 | 678 |

One code's transient is 1.5 ns, about 630 time steps (the median over the 69 code runs at each corner). The corner's CPU over its roughly 47,000 steps (69 codes and the 8 ns start-up run) is about 13 ms a step, or about 8 s a code, including the operating point and reload at each reset. A standalone run of a 2 ns code on an earlier version of the cell, with ngspice's rusage, gave 831 steps in 8.1 s of transient analysis (9.8 ms a step, 3 Newton iterations a step). The circuit holds about 250 PSP devices, a third of them in the bank drivers.

The start-up margin gm Rp / 2 comes from an operating point and an AC sweep of the bench circuit at mid code, run in standalone ngspice outside the bench on the schematic. Rp is the inverse of the tank conductance, taken as the real part of the differential admittance where its imaginary part crosses zero, plus gm / 2 of one pair device, which removes the pair's own negative conductance.

| Corner | gm of one device (mS) | Id of one device (mA) | Rp (ohm) | gm Rp / 2 |
|---|---|---|---|---|
| ss | 19.9 | 1.91 | 316 | 3.14 |
| tt | 20.7 | 1.75 | 330 | 3.42 |
| ff | 22.4 | 1.78 | 340 | 3.81 |

## Open problems

- vmax_v is well above the 1.2 V supply. The largest voltage is from a tank node to bulk (drain and gate of the pair) at the top code, where the swing is largest. It follows from the centre tap on vdd with an NMOS-only pair and from the tail current that the start-up margin needs. We have not read a rated limit for sg13_lv devices from the kit (its process specification is a PDF, and this machine has no text reader for it), and no row judges vmax_v.
- The tail current (3.5 mA nominal) is above the first-cut 2 to 2.5 mA. We did not reach a margin of 3 at ss with less current, because gm levels off as the pair widens (see the start-up margin note).
- The amplitude at mid code is 1.03 to 1.06 V, just above the 0.8 to 1.0 V target.
- The ff run took 678 s of CPU, above the 10 minutes a corner aimed for. Fewer ACQ codes would need a model of the binary bank to find its largest step, so every code is still run.
- The largest PVT step at ss is 55.8 MHz, just above the intended 55 MHz, which acq_overlap still covers (1.50).
- The start-up margin is not printed by the DCO bench. It needs the pair's gm from the schematic, which an extracted netlist renumbers.
- The TRK unit is about 0.85 MHz, not 0.5 MHz. The loop's gain normalisation absorbs the gain, but the quantisation step of the tracking bank is larger than the jitter budget assumed.
- The settling drift (up to 8 MHz at ss, at the top PVT codes) means each figure carries an error of that order in absolute frequency. Steps between neighbouring codes are affected far less because the error changes slowly with code.
