# cold_start and relock at ss on the extracted DCO

The model bench on the merged extracted DCO core gave no settled cold start at ss from any of its four starting phases, and so no relock. The ACQ bank's largest step there is 4.81 MHz (DCO bench, 11 tracking units of 0.433 MHz), and acquisition ends with TRK at 3 to 4 instead of near 8. The forced ramp of the normalisation then reaches a rail on each of its three tries of the ramp back, and the sequencer ends in cal_fail.

| Attempt | What changed | Run | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | Design values of the merged extracted DCO (ACQ_UNITS 5.58), ramp rate 0.14 step a cycle | model bench (`signoff sim signoff/omelock.toml model --corner tt,ss,ff`) on commit 587da73, then omelock.sequence on the same runs' fitted parameters with ACQ_UNITS 5.58, model | 3.480 us, relock 0.080 us | cal_fail (ramp back on a rail three times), no relock | 3.464 us, relock 0.080 us |
| 2 | Ramp rate 0.10, 0.08, 0.06 and 0.04 step a cycle (omelock.sequence on the ss fit only) | model, same fits | 3.592 us at 0.10 | 7.096 us at 0.10 (relock 0.328 us), 5.864 us at 0.08, 7.120 us at 0.06, 4.672 us at 0.04 | 3.576 us at 0.10 |

A slower ramp only changes which try of the ramp back stays off the rail, and the 0.04 case that meets the row does so by chance, with a measured signal too small for the gain measurement to be trusted. The ramp rate stays at 0.14.

The cause is in the DCO. The extracted tracking unit is 0.44 MHz against about 1.0 MHz on the schematic, because each tracking MIM's node carries about 2.6 fF of wiring against the MIM's 2 fF, while the ACQ bank's largest step at ss is 1.85 times its mean. The next attempt is a tracking unit near its schematic size (a larger tracking MIM, or its node's wiring cut) and the ACQ bits trimmed on the extracted netlist so that no step exceeds about 1.4 times the mean.
