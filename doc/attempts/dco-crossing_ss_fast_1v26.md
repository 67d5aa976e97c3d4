# DCO at ss, 1.26 V, 125 C with the fast passives

The slow process at the high supply and the hot end with bcs resistors and MIMs gives the bias block its largest iout0 (154.6 uA, bias bench), 13 % above the ff point that the row dco_vgs_hot holds. It is run as `signoff sim crossings/crossings.toml dco --corner ss_fast_passives --at vdd=1.26 --samples 0 -j 1`. From the crossing figures the open bank switches were expected to see about 1.71 V, an estimate with no run behind it, because the bench stopped there.

## Attempt 1

The merged extracted DCO and the bias of commit 5448c2f, bench as committed. The transients stopped about 1.1 ps after their start. With rshunt = 1e12 they stopped at 5.5 ps (itail, trk14), so no figure came out.

## Attempt 2

The bench with its first time step at 0.1 ps (see the note on the DCO bench at ss, 1.26 V and 125 C). Every transient ran. Every row but one was met:

| Figure | Limit | ss_fast_passives, 1.26 V, 125 C |
|---|---|---|
| fmin_ghz | at most 7.32 | 7.2035 |
| fmax_ghz | at least 7.68 | 8.3624 |
| acq_span_per_pvt_step | at least 1.2 | 1.5304 |
| track_span_per_acq_step | at least 1.2 | 1.8757 |
| settle_units | at most 1 | 0.3811 |
| vgs_max_v | at most 1.65 | 1.6871, missed |
| startup_margin | at least 3 | 4.097 |

The largest voltage is the gate-to-source voltage of a pair device (X1 of the merged netlist) in the top-code hold run (31/31/16), where the differential amplitude is largest, and not a bank switch. The switch gate's off level would therefore not help. The run took about 9 minutes of CPU.

## Attempt 3

Less tail current at every corner: xm45, the VGS over R share of iout0, cut from 8 to 7 fingers (16 um to 14 um). Scratch runs only, on copies of the bench's decks with the bias cell changed:

| Run | Committed bias | xm45 at 14 um |
|---|---|---|
| pair's largest VGS, top-code hold, ss_fast_passives at 1.26 V | 1.6871 V | 1.5975 V |
| startup_margin, CI ss corner (AC part of the bench) | 3.299 | 3.169 |
| startup_margin, ff_slow_passives (AC part of the bench) | 3.695 | 3.517 |

The first line comes from a single top-code hold run with the pair's gate, drain and tail nodes saved, which gives 1.6871 V on the committed bias, the same as the bench. The change meets the rating at this crossing and keeps the start-up margin above 3 at the two points that are shortest of current. It is not in the cell, because the whole DCO bench, the crossings and the loop and model benches that read iout0 have not been run with it.

Attempt 3 was then put in the cell together with the resized ACQ bank (see the note on the ACQ transitions) and run through the whole DCO bench at the crossing (`signoff sim crossings/crossings.toml dco --corner ss_fast_passives --at vdd=1.26`). The bench gave 1.657 V on the pair in the top-code hold run, still over the rating. The scratch run above read the pair's gate against its source alone, and the bench also reads gate against drain, which for a cross-coupled device is the whole differential swing.

## Attempt 4

xm45 at 12.6 um (six fingers of 2.1 um), 63 uA of iout0's VGS over R share. Attempts 1 and 2 ran the unchanged circuit, so this is the second change of the tail, read off the two points of attempt 3 (1.687 and 1.657 V against 3.30 and 3.17 of start-up margin at ss) by a straight line. The crossing is now a corner of crossings/crossings.toml (ss_fast_1v26) that `make crossings` runs with the DCO bench alone.

| Figure | Limit | ss_fast_1v26 | ss (CI corner) | ff (CI corner) |
|---|---|---|---|---|
| vgs_max_v | at most 1.65 | 1.641 | 1.463 | 1.584 |
| startup_margin | at least 3 | 3.83 | 3.07 | 4.12 |
| settle_units | at most 1 | 0.26 | 0.77 | 0.08 |
| fmin_ghz | at most 7.32 | 7.253 | 6.979 | 7.200 |
| fmax_ghz | at least 7.68 | 8.431 | 8.434 | 8.426 |

Every row of the DCO bench is met at the crossing and at the CI corners (`signoff sim` runs of the DCO bench on the merged extracted core, this drawing). The window is narrow at both ends: 9 mV under the rating at the crossing, and 0.07 over the start-up bound at ss. A tail of one fixed current cannot widen it, because the same current must start the tank at ss with the slow passives and stay under the rating with the fast ones, where the bias gives about 28 % more. Amplitude control of the tail would widen it, and is not built.
