# bias: DCO tail current too steep over temperature

## Cause

The beta multiplier's current follows the thermal voltage and the mobility, so it rises steeply with temperature, and the wcs and bcs resistors move it further. At the crossings of the specification's ranges iout0 ran from 62.9 uA (ss, 1.14 V, -40 C, wcs) to 156.7 uA (ff, 1.14 V, 125 C, bcs), against 99.2 uA at tt (bias bench, schematic). The DCO tail mirrors iout0 at 36 to 1, so its pair lost start-up margin at the cold end and swung the open bank switches over the 1.65 V rating at the hot end with 1.26 V (see the note on the DCO at the crossings).

## Fix

Half of iout0 now comes from a VGS over R reference. A 10 uA copy of the core current biases xm41 in weak inversion, and a loop of xm42 and the PMOS mirror xm43 to xm45 holds its VGS across the 22.5 um rppd bar xr2. That VGS falls by about 1 mV/K and the rppd changes little with temperature, so this share falls as the core's share rises. xc2 (about 0.6 pF) sets the loop's dominant pole at amp, and the start-up overshoot of iout0 is under 3 % at ss_cold and ff_hot. The reference needs no start-up of its own, because the core current pulls amp up as soon as it runs. In power-down xm46 and xm47 turn it off.

iout1 to iout3 still come from the core alone.

| Point | iout0 before (uA) | iout0 after (uA) |
|---|---|---|
| tt, 1.2 V, 25 C | 99.2 | 100.2 |
| ss, 1.14 V, 125 C, wcs | 112.4 | 100.6 |
| ff, 1.26 V, -40 C, bcs | 97.1 | 103.4 |
| ss, 1.14 V, -40 C, wcs | 62.9 | 86.8 |
| ff, 1.14 V, 125 C, bcs | 156.7 | 121.6 |
| ff, 1.26 V, -40 C, wcs | 76.3 | 81.7 |
| ss, 1.14 V, 125 C, bcs | 142.3 | 128.4 |
| ff, 1.26 V, 125 C, bcs | 166.4 | 127.4 |
| ss, 1.26 V, 125 C, wcs | 120.8 | 105.8 |

Bias bench on the schematic (`signoff sim` with signoff/omelock.toml at tt, ss and ff and with crossings/crossings.toml at the crossings, `--at vdd=1.26` for the last two rows), before and after the change. The spread from the lowest to the highest point fell from 2.6 to 1.6 to 1.
