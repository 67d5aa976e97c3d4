# c2c: no lane clock at ss and -40 C

## Cause

At the ss_cold crossing (ss, 1.14 V, -40 C, wcs passives) the divider bench printed no figure: lane0_i and lane0_q stayed near a rail after the start-up and the post script found no rising I edge. The divider itself divides there. Its outputs swing 0.35 V each way differentially, at half the tank frequency (a scratch copy of the bench with more probes, 16 ns).

The loss is in the buffer. At this crossing the sum of the NMOS and PMOS thresholds comes close to the 1.14 V supply, so the self-biased inverters sit at their trip points with little overdrive and almost no gain at 3.75 GHz:

| Node in xci0 | Swing (V) |
|---|---|
| an, input stage output | 0.31 |
| an1, after the first coupling | 0.25 |
| bn, first self-biased inverter | 0.36 |
| cn, second self-biased inverter | 0.29 |
| dn, first inverter of the chain | 0.34 |

The chain never reaches full swing, so the drivers stay at a rail or toggle only now and then.

The bias adds to this. The c2c tail current comes from the bias block's iout2 and iout3, which give 318 uA at ss_cold against 502 uA at tt (bias bench).

## Status

Not mended. With the c2c share of the bias taken half from the VGS over R reference as well (430 uA at ss_cold, a scratch bias), the input stage swung 0.38 V and the lane clock still did not reach full swing. The stages need more gain at a low overdrive, which is a redesign of the buffer. The case is listed as pending, and the c2c attempts record keeps the tries.
