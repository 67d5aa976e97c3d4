# DCO: extracted layout against its schematic

The drawn DCO core is simulated from Magic's capacitance-only extraction with each device's parallel fingers merged back into one device with ng fingers (layout/merge.py, since 38e4d2a). We ran the DCO bench at d344727's deck and post script on that netlist and on its schematic at tt, ss and ff, at commit 3adc64d, which also carries the bias of aeb1115. The schematic has neither the fixed MIM xcf nor the estimated wire loads cwp and cwn. Those were removed for the layout before our runs, so no schematic with estimated wire loads appears here.

- Schematic: `signoff sim signoff/omelock.toml dco --corner X --schematic`.
- Extracted layout: `signoff sim signoff/omelock.toml dco --corner X` on the GDS of `make layout`. At 3adc64d `make layout` fails on a clean tree, because `signoff extract` refuses a configuration whose `extracted` file does not exist yet, so we ran its extraction from the same layout (unchanged since 9c7217f) and layout/merge.py by hand. Commit fb04aa5 mends that.

## Resized ACQ bank and 12.6 um tail share

The same comparison after bits 1 to 4 of the ACQ bank were resized and drawn again and xm45 of the bias went to 12.6 um. The extracted runs are `signoff sim signoff/omelock.toml dco` on the merged netlist of `make layout` (at tt the deck signoff wrote, run by ngspice without a time-out, since the signoff run ran out of its 20 minutes on a loaded machine). The schematic runs are the decks that `signoff sim ... --schematic` wrote, run the same way for the same reason, with the bench's post script on each.

| Figure | tt sch | tt ext | ss sch | ss ext | ff sch | ff ext |
|---|---|---|---|---|---|---|
| Code 0/0/0 (GHz) | 6.969 | 7.098 | 6.881 | 6.979 | 7.032 | 7.200 |
| Code 16/16/8 (GHz) | 7.664 | 7.712 | 7.636 | 7.643 | 7.669 | 7.763 |
| Code 31/31/16 (GHz) | 8.543 | 8.442 | 8.591 | 8.434 | 8.462 | 8.426 |
| PVT step, mean (MHz) | 46.9 | 40.7 | 51.3 | 44.2 | 42.4 | 36.9 |
| ACQ step, mean (MHz) | 3.02 | 2.46 | 3.18 | 2.56 | 2.76 | 2.29 |
| ACQ step, largest (MHz) | 3.50 | 2.76 | 3.85 | 3.63 | 3.24 | 2.63 |
| Tracking unit (MHz) | 1.087 | 0.442 | 1.085 | 0.437 | 1.091 | 0.459 |
| Largest ACQ step (tracking units) | 3.22 | 6.25 | 3.55 | 8.31 | 2.97 | 5.74 |
| TRK span over largest ACQ step | 4.97 | 2.56 | 4.51 | 1.93 | 5.39 | 2.79 |
| Amplitude, peak differential (V) | 1.063 | 1.114 | 1.007 | 1.040 | 1.099 | 1.172 |
| Start-up margin | 3.48 | 3.62 | 3.00 | 3.07 | 3.89 | 4.12 |
| Settling 8 ns after an MSB step (units) | 0.034 | 0.120 | 0.169 | 0.767 | 0.061 | 0.082 |
| Largest VGS or VGD (V) | 1.550 | 1.519 | 1.499 | 1.463 | 1.593 | 1.584 |

Every row of the DCO bench is met on the extracted core. The schematic's start-up margin at ss, 3.005, stands 0.07 below the extracted one and only just above 3, because the extracted tank's conductance at resonance is lower. The largest ACQ step is twice as many tracking units on the extracted core as on the schematic, since the extraction takes 60 % off the tracking unit and only 15 to 20 % off the ACQ step, so the acq_transition row is judged on the extracted core alone.

## Merged extraction

Every figure is from transistors: sch is the schematic and ext the extracted layout.

| Figure | tt sch | tt ext | ss sch | ss ext | ff sch | ff ext |
|---|---|---|---|---|---|---|
| Code 0/0/0 (GHz) | 6.908 | 7.045 | 6.834 | 6.937 | 6.964 | 7.140 |
| Code 16/16/8 (GHz) | 7.588 | 7.645 | 7.572 | 7.587 | 7.585 | 7.691 |
| Code 31/31/16 (GHz) | 8.439 | 8.357 | 8.501 | 8.360 | 8.351 | 8.336 |
| PVT step, mean (MHz) | 45.7 | 39.8 | 50.0 | 43.3 | 41.2 | 36.1 |
| PVT step, largest (MHz) | 59.6 | 49.7 | 65.1 | 55.2 | 54.4 | 44.8 |
| ACQ step, mean (MHz) | 3.02 | 2.45 | 3.19 | 2.60 | 2.73 | 2.29 |
| ACQ step, largest (MHz) | 3.60 | 3.73 | 3.45 | 4.81 | 4.63 | 3.69 |
| Tracking unit (MHz) | 1.080 | 0.437 | 1.082 | 0.433 | 1.050 | 0.444 |
| ACQ span over largest PVT step | 1.57 | 1.53 | 1.52 | 1.46 | 1.56 | 1.58 |
| TRK span over largest ACQ step | 4.80 | 1.88 | 5.01 | 1.44 | 3.63 | 1.93 |
| Amplitude, peak differential (V) | 1.177 | 1.238 | 1.104 | 1.144 | 1.223 | 1.308 |
| Start-up margin | 3.78 | 3.93 | 3.22 | 3.30 | 4.23 | 4.49 |
| Tank conductance at resonance (mS) | 3.18 | 3.06 | 3.19 | 3.12 | 3.21 | 3.03 |
| Settling 8 ns after an MSB step (units) | 0.044 | 0.808 | 0.136 | 0.833 | 0.079 | 0.316 |
| Time to settle within a unit (ns) | 4.8 | 5.7 | 6.9 | 7.5 | 3.6 | 4.8 |
| Largest VGS or VGD (V) | 1.585 | 1.552 | 1.532 | 1.493 | 1.629 | 1.616 |

Every row the bench feeds is met at every corner. The top frequency is 0.2 to 1.7 % below the schematic's and the bottom 1.5 to 2.5 % above it. The PVT and ACQ mean steps are 12 to 19 % smaller and the tracking unit 58 to 60 % smaller, so the tracking span over the largest ACQ step falls from 3.6 to 5.0 on the schematic to 1.44 to 1.93. The settling 8 ns after an MSB step reaches 0.81 and 0.83 of the smaller tracking unit at tt and ss, against a limit of 1. The largest gate voltage at ff is 1.616 V against 1.65 V. The start-up margin and the amplitude are a little higher than the schematic's, since the tank conductance at resonance is 2 to 6 % lower.

## First extraction, one device a finger

Before the merge, signoff simulated Magic's netlist with one device a finger (675 MOS devices against the schematic's 130). We ran it at commit f4172e8, before the bias change, with the bench's deck of f4172e8. At ss the post script failed on the check window (see the note on the check window) and was run again on the same files after the fix. At ff the run passed the bench's 20-minute time-out with five sweep runs left, so the ff figures come from the deck signoff wrote, run by ngspice without a time-out, and the same post script.

| Figure | tt sch | tt ext | ss sch | ss ext | ff sch | ff ext |
|---|---|---|---|---|---|---|
| Code 0/0/0 (GHz) | 6.980 | 6.627 | 6.842 | 6.488 | 7.071 | 6.733 |
| Code 16/16/8 (GHz) | 7.681 | 7.065 | 7.584 | 6.959 | 7.720 | 7.131 |
| Code 31/31/16 (GHz) | 8.567 | 7.561 | 8.518 | 7.490 | 8.531 | 7.579 |
| PVT step, mean (MHz) | 47.2 | 28.1 | 50.2 | 30.3 | 43.1 | 25.3 |
| PVT step, largest (MHz) | 62.9 | 33.5 | 65.5 | 36.8 | 58.0 | 30.4 |
| ACQ step, mean (MHz) | 3.12 | 1.80 | 3.21 | 1.88 | 2.90 | 1.66 |
| ACQ step, largest (MHz) | 3.74 | 2.51 | 3.47 | 2.76 | 4.66 | 2.52 |
| Tracking unit (MHz) | 1.090 | 0.339 | 1.081 | 0.334 | 1.122 | 0.355 |
| ACQ span over largest PVT step | 1.54 | 1.67 | 1.52 | 1.59 | 1.55 | 1.69 |
| TRK span over largest ACQ step | 4.66 | 2.16 | 4.99 | 1.94 | 3.86 | 2.25 |
| Amplitude, peak differential (V) | 1.035 | 0.986 | 1.084 | 1.020 | 1.026 | 0.995 |
| Start-up margin | 3.41 | 3.19 | 3.18 | 2.94 | 3.67 | 3.51 |
| Tank conductance at resonance (mS) | 3.11 | 3.32 | 3.18 | 3.44 | 3.11 | 3.25 |
| Settling 8 ns after an MSB step (units) | 0.024 | 0.182 | 0.147 | 0.864 | 0.063 | 0.122 |
| Time to settle within a unit (ns) | 4.8 | 6.0 | 6.6 | 8.4 | 3.3 | 6.0 |
| Largest VGS or VGD (V) | 1.542 | 1.452 | 1.525 | 1.419 | 1.573 | 1.505 |

At every corner the extracted DCO runs 5 % slower at code 0/0/0, 8 % at mid code and 11 to 12 % at the top code. Its banks shrink more than the tank frequency: the PVT and ACQ steps by about 40 % and the tracking unit by about 70 %.

Against the specification's limits:

- dco_high (at least 7.68 GHz at the top code) is missed at every corner: 7.561, 7.490 and 7.579 GHz at tt, ss and ff.
- startup_margin (at least 3) is missed at ss with 2.94.
- dco_low, acq_overlap, track_overlap, dco_settle and dco_vgs are met. The settling at ss comes to 0.86 of a tracking unit, because the unit itself is a third of the schematic's.

## What moved it

We split the change with the small-signal resonance of the bench's circuit at tt (operating point and AC, no transient), at mid code and at the top code, on variants of the extracted netlist. A variant drops every capacitor that touches a group of nets, or writes each device's parallel fingers back as one device with ng fingers and the summed width and junction areas ("merged").

| Netlist at tt | Mid code | Top code |
|---|---|---|
| Schematic | 7.686 GHz | 8.652 GHz |
| Extracted, one device a finger | 7.027 GHz | 7.561 GHz |
| Extracted, merged | 7.750 GHz | 8.578 GHz |
| Merged, no capacitors on outp and outn | 8.151 GHz | 9.108 GHz |
| Merged, none on the PVT bank's nets | 7.957 GHz | 9.118 GHz |
| Merged, none touching tail or itail | 7.889 GHz | 8.771 GHz |
| Merged, none on the TRK bank's nets | 7.798 GHz | 8.649 GHz |
| Merged, none on the ACQ bank's nets | 7.770 GHz | 8.617 GHz |
| Merged, no extracted capacitors at all | 8.439 GHz | 9.890 GHz |

- Most of the drop comes from simulating the devices finger by finger. The same devices and capacitors with the fingers merged run within 1 % of the schematic. The kit's device model gives an ng-finger device less capacitance than the same fingers as separate devices, as the layout notes also found. Which of the two is nearer silicon is not settled here.
- The extracted devices carry pre_layout=0, which takes out the overlap capacitance that the schematic's devices estimate. With no wiring at all, the merged netlist runs 10 % above the schematic at mid code, and the wiring takes that back.
- The wiring that counts is on the tank (outp and outn, 71 fF each, a third of it to the tail node) and on the PVT bank's switch nodes (pvta4 and pvtb4 about 65 fF each, pvta3 35 fF). The PVT nodes weigh most at the top code, where the switches are open and their node capacitance sits in series with the MIMs.
- The tracking unit falls because trka and trkb carry 2.6 fF of wiring each, against a unit MIM of about 2 fF, which divides down the varactor's swing. The TRK span (code 0 to 16, AC at mid code) is 18.0 MHz on the schematic, 7.7 MHz merged, 16.7 MHz merged without the TRK nets' capacitors, and 5.7 MHz finger by finger.
- The start-up margin falls because the tank conductance at resonance rises by 4 to 8 %, while the pair's gm is unchanged.

## Merged fingers at f4172e8

Before the merge landed we ran the whole bench on a merged netlist of our own at tt and ss, with ngspice run directly on the decks signoff wrote for the extracted runs and the post script at d344727. No file of it is kept.

| Figure | tt merged | ss merged |
|---|---|---|
| Code 31/31/16 (GHz) | 8.461 | 8.374 |
| Code 0/0/0 (GHz) | 7.108 | 6.944 |
| Tracking unit (MHz) | 0.444 | 0.432 |
| TRK span over largest ACQ step | 1.86 | 1.42 |
| Start-up margin | 3.54 | 3.25 |
| Settling 8 ns after an MSB step (units) | 0.130 | 0.667 |
| CPU | 6 min 47 s | 6 min 41 s |

Every row the bench feeds is met there at both corners. The netlist with one device a finger took 19 min 9 s and 18 min 34 s.
