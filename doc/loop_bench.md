# Closed-loop bench

The loop bench (`python3 -m omelock.loop`, bench "loop") closes the PLL at one corner and prints whether it locks. A settling run of the whole loop on transistors would take far more than 30 minutes a corner: the top level holds about 1,700 PSP devices at about 70 ms of CPU a time step (3,037 s for the 42,273 steps of the ten transistor cycles at tt), and a settled lock needs about 100 reference cycles at 375 steps a nanosecond. We therefore use the specification's two-run form, and each figure names its run.

## Steps

1. **DCO search.** The bench simulates the DCO cell alone, loaded by div2 and fed by the bias cell and the kit's bank drivers, exactly as in the top level. A binary search over PVT at mid ACQ and then over ACQ, both at TRK 8, finds the stored codes nearest 7.5 GHz. Three more runs at TRK 0, 8 and 16 give a quadratic fit of frequency against the tracking units. Each run kicks the tank 100 mV apart and measures the mean period of v(outp) - v(outn) from 2.5 to 5 ns, with trap at 50 steps a DCO cycle.
2. **Gain word.** G = dt / s, where s is the phase drift a reference cycle, in ps, that one tracking unit causes at the fitted gain. dt is the design step of 8 ps, because gain normalisation is not built yet.
3. **Settling run** (behavioural oscillator and dividers). A B-source integrates the frequency error of the fitted DCO into the delay of FDIV, in ps, and shapes FDIV through two kit inverters. The TDC is the transistor cell, the logic is co-simulated through d_cosim and Verilator, and FREF comes through kit inverters. The logic is preset with G, I = 0 and the stored codes, then tracks in the wide gear and shifts to the narrow gear after 40 cycles. FDIV starts 3 design steps (24 ps) late. The run lasts 104 reference cycles.
4. **Ten cycles on transistors.** The whole top level (cells/omelock.spice) with sixteen lane sampler fixtures, the co-simulated logic and FREF through kit inverters. The run starts from its operating point with the tank kicked apart. G and the stored codes are written on four short FREF cycles of 3 ns, because every nanosecond of this run costs the same. From the arming edge on, FREF runs at 125 MHz: arm rises at 14 ns, div30 realigns on the next edge, and the wide gear tracks from the first realigned FDIV edge at 30 ns. From that edge on, FREF comes 4 design steps (32 ps) later, which is the phase step. Ten reference cycles follow, and the run ends at 112 ns.

The two runs share only the preset, so they run side by side.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| locked | both | 1 when settle_locked, count_ok and correction_ok are all 1 |
| settle_locked | settling | the logic's lock output asserted and stayed high for at least 16 cycles to the end of the run |
| settle_lock_us | settling | time of the last rise of lock |
| settle_error_rms_ps, settle_error_mean_ps | settling | FDIV - FREF at the TDC pins over the last 32 cycles |
| count_ok | transistors | every FDIV period in the tracked window holds exactly 30 rising edges of the I clock at div30's input |
| correction_ok | transistors | wherever the phase error exceeds one design step, the tracking code in the next cycle has moved from 8 in the correcting direction (up when FDIV is late), and the error at the end is smaller than at the step |
| power_mw | transistors | mean vdd current times vdd over the last four tracked cycles (the IP's supply only; FREF drivers and lane samplers are on a bench supply) |
| dco_pvt, dco_acq, dco_f_mid_ghz, dco_trk_unit_mhz | DCO search | stored codes and the fitted tracking gain |

The co-simulated logic's power is not in power_mw; the flow will report it.

## Step control

ngspice lowers trtol to 1 whenever XSPICE devices are present. The transistor run restores the default with `set xtrtol=7` and keeps a ceiling of 50 steps a DCO cycle, which is also the step of the DCO search, so the frequency error of trap is the same in both. The settling run keeps trtol at 1, because with the default the solver steps across the behavioural FDIV edge (see the design note on the behavioural FDIV edge).
