# DCO

The DCO is an NMOS cross-coupled LC oscillator. A 160/0.13 um pair (xm1, xm2) sits on a tail mirror that copies the 100 uA from the bias block's iout0 by 36, and the coil's centre tap is on vdd, so both drains swing around vdd. The coil (models/coil.spice) is outside the cell and connects at outp and outn. Three banks load the tank: PVT and ACQ are 5-bit binary switched MIM banks, and TRK is 16 thermometer units of MOS varactors.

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

Every switched bit is a MIM from each tank node to its own node (a and b), with one NMOS switch between the two nodes. The switch only sees the differential signal, so one device serves both sides. The step a side is Cu^2 / (Cu + Cx), where Cx is the open-switch capacitance of the node, about 0.45 fF a micron of switch width from a fit to the bank sweeps. The open nodes are held at vdd by a PMOS and the closed ones at vss by an NMOS, both gated by the bit.

| Bank | Unit | Sizes | Intent |
|---|---|---|---|
| PVT | 5 bits, binary | MIM 17.1 fF x 2^k, switch 19 um x 2^k (about) | about 40 MHz a step |
| ACQ | 5 bits, binary | MIM 2.1 to 17.3 fF, switch 8.6 um for the LSB, then 1.7 to 18.5 um | about 3 MHz a step |
| TRK | 16 units | 2.1 fF MIM in series with a 0.15/0.13 um rfmode NMOS varactor, gate held at vdd by a 0.15/0.5 um PMOS | under 1 MHz a unit |

Note that a minimum varactor placed straight on the tank gives about 0.6 fF a side between its states (small signal at 7.5 GHz, tt), about five times the 0.12 fF that 0.5 MHz needs. The series MIM divides it down. The ACQ LSB is set by its switch width because the smallest MIM (1.14 um square, 2.1 fF) is already three times the step.

A 25 fF differential MIM trims the top of the range. Two 10 fF capacitors stand for the tank route along the banks.

## Bank settling

After a code change the frequency must settle within one tracking unit inside one reference cycle (8 ns), so the frequency the loop sees is the one the model fits. The PVT bits 2 to 4 drive their switch gates from a local two-inverter buffer, because the port's sg13g2_inv_1 took about 2 ns to swing the 299 um MSB gate. The pull devices are scaled with their bit's node capacitance (PVT pull-ups 0.15 to 1.6 um, pull-downs 0.2 to 3.2 um, all at 0.13 um). The pull-up is on while the switch is open and loads the tank, so it is the weakest size that settles in time. The note on bank settling gives the cause and the sizes tried.

## Device voltages

The drains swing about 0.5 V either side of vdd, and an open bank node follows the tank through its MIM at about two thirds of that. The gate of an open switch and of its pull devices is at vss, so these devices see vdd plus the node swing between gate and drain. The highest such voltage is at the top code, where the swing is largest. The bank pull-ups load the tank most when every bit is open, which keeps the top-code swing down.

The varactor gate holders (xba, xbb) have their gate on itail (about 0.5 V) instead of vss. A TRK step from 0 to 16 pumps each varactor gate about 0.25 V above vdd before the holder pulls it back, and with the gate on vss the holder saw 1.72 V from gate to drain at tt.

The bench reads every device of the cell from the simulated netlist and prints the largest gate-to-source or gate-to-drain voltage (vgs_max_v) and drain-to-source voltage (vds_max_v) over the hold and step runs, with the device and run in a note line. The rating is VGS at most 1.65 V for the 1.2 V devices at 125 C, and a drain breakdown of at least 2.0 V (NMOS) and 2.2 V (PMOS), from the SG13G2 Process Specification, Process Control Parameters. We judge gate-to-drain like gate-to-source, because the oxide at the drain end sees it. Gate to bulk is not judged: the pair's gates reach about 1.9 V above vss at the top code, but the pair is then on and its channel sits at the tail node, so the oxide sees about 1.1 V.

## Testbench

The DCO bench loads the tank with the div2 cell and feeds itail and the div2 bias from the bias cell. Each div2 output carries 57 fF, five c2c inputs of 11.5 fF each (AC of one c2c at 3.75 GHz, tt, standalone). The banks are driven by sg13g2_inv_1 and sg13g2_buf_1 from code sources with 30 ps edges. Every run starts from a 7 mA, 60 ps current kick across the tank, which puts it near its final swing, except the mid-code hold run, which starts from 20 uA.

The start-up margin gm Rp / 2 comes first, from an operating point and an AC sweep at mid code. Rp is the inverse of the tank conductance, the real part of the differential admittance where its imaginary part crosses zero, plus gm / 2 of one pair device, which takes the pair's own negative conductance back out. The gm is read from the device by its schematic name (xdut.xm1), so an extracted DCO will need its pair's name here.

Then 29 transients run in one ngspice session:

| Runs | Length | Use |
|---|---|---|
| 7 hold runs: (16,16,8), (15,16,8), (16,15,8), (16,16,0), (16,16,16), (0,0,0), (31,31,16) | 9.6 ns | frequency over 9.0 to 9.6 ns, amplitude and start-up at mid code, device voltages |
| 6 step runs: PVT 15 to 16 and back, ACQ 15 to 16 and back (PVT 16), TRK 0 to 16 and back (PVT and ACQ 16), codes switched at 1 ns | 9.6 ns | settling, device voltages |
| 16 sweep runs: PVT and ACQ codes 0, 23, 24, 27, 28, 29, 30, 31 | 1.5 ns | bank span and largest step |

A step run's error is its frequency over 9.0 to 9.6 ns, 8 ns after the step, less that of the hold run started at the new code over the same window, in tracking units. settle_units is the largest of the six, and settle_ns is the longest time, after the step, to the end of the last 0.6 ns window more than one unit off.

We keep only the codes that bound the rows. In a binary bank every transition that sets bit j and clears the bits below it changes the capacitance by the same amount, whatever the higher bits are, and a given capacitance change moves the frequency most where the tank capacitance is least. So among the transitions of each carry length the highest is the largest: 30 to 31, 29 to 30, 27 to 28, 23 to 24 and 15 to 16. These five steps bound the largest PVT step (acq_overlap) and the largest ACQ step (track_overlap), and codes 0 and 31 give each span. The bound leaves out the small change of amplitude with code, which moves the frequency by well under a step. The TRK units are all the same device, so its span and unit come from codes 0 and 16. The 15 to 16 steps and the TRK span come from the hold runs, and the other steps from the sweeps, so each step compares two runs measured the same way.

The sweep runs are read from 0.7 ns on, while the tank is still settling from the kick. drift_mhz, the largest change of frequency between the two halves of a sweep's window, shows the size of that error. It shifts neighbouring codes alike, so steps and spans suffer far less than absolute frequencies, which is why fmin, fmax and f_mid come from the hold runs.

The post script (omelock.dco) writes dco_codes.txt (pvt, acq, trk, frequency) in the run folder, and its functions read_codes and read_written_codes return the same table for other scripts. Its function settling(header, netlist, folder, vdd) runs the hold and step runs alone on any header and netlist and returns the six errors, the settling times and the tracking unit.

## Results

Schematic, `signoff sim signoff/omelock.toml dco --corner CORNER`, one run a corner, with the div2 and bias cells as they stood in cells/ at the time of the runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (limit at most 7.32) | 6.798 | 6.653 | 6.898 |
| fmax_ghz (limit at least 7.68) | 8.243 | 8.174 | 8.234 |
| f_mid_ghz | 7.442 | 7.333 | 7.498 |
| acq_span_per_pvt_step (limit at least 1.2) | 1.557 | 1.542 | 1.561 |
| track_span_per_acq_step (limit at least 1.2) | 4.503 | 5.062 | 3.497 |
| pvt_step_mhz (mean) | 42.99 | 45.62 | 39.50 |
| pvt_step_max_mhz (30 to 31 at every corner) | 56.3 | 58.4 | 52.2 |
| acq_step_mhz (mean) | 2.83 | 2.90 | 2.63 |
| acq_step_max_mhz (27 to 28, 27 to 28, 23 to 24) | 3.49 | 3.07 | 4.65 |
| trk_unit_mhz | 0.982 | 0.971 | 1.016 |
| amplitude_v (peak differential, mid code) | 1.003 | 1.048 | 0.997 |
| startup_ns | 1.25 | 1.34 | 1.11 |
| startup_margin (own row, at least 3) | 3.29 | 3.07 | 3.55 |
| settle_units (own row, at most 1) | 0.021 | 0.157 | 0.045 |
| worst step | ACQ 16 to 15 | PVT 16 to 15 | PVT 16 to 15 |
| settle_ns | 4.8 | 6.6 | 3.6 |
| vgs_max_v (own row, at most 1.65; xspvt4 at the top code) | 1.529 | 1.510 | 1.563 |
| vds_max_v | 1.703 | 1.651 | 1.753 |
| drift_mhz | 3.06 | 5.17 | 3.07 |
| CPU of the run (s, user time of the signoff sim command) | 436 | about 523 | about 523 |

The ss and ff runs ran side by side in one command and took 1046 s of CPU together. The largest drain-to-source voltage is on a PMOS pull-up of a bank node that its switch has just opened, while the channel charge holds the node below vss for a fraction of a ns. It stays under the PMOS rating of 2.2 V.

The bench costs 7 to 9 minutes of CPU a corner, against about 5 minutes aimed for. The settling check alone, five hold runs and six step runs of 9.6 ns each, took 315 s at tt when run by the function settling with only the tank saved. The first cut spent 10 to 11 minutes on 69 codes and a start-up run. We estimate the 16 sweeps at about 1.5 minutes from the cost of a time step; this was not timed on its own.

## Open problems

- The tail current (3.6 mA nominal) is above the first-cut 2 to 2.5 mA. We did not reach a margin of 3 at ss with less current, because gm levels off as the pair widens (see the start-up margin note), and the bank pull-ups now add loss.
- The TRK unit is 0.97 to 1.02 MHz, not 0.5 MHz, and above the 0.85 MHz of the first cut since the varactor gate holders moved to itail. The loop's gain normalisation absorbs the gain, but the quantisation step of the tracking bank is larger than the jitter budget assumed.
- The sweep runs carry an absolute error of a few MHz (drift_mhz), which the loop bench's own search of the stored codes does not share.
