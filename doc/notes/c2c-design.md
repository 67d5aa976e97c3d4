# CML-to-CMOS buffer

## Design

Each c2c turns one CML phase from div2 into a full-swing CMOS clock and its complement. Ten are used, five on I and five on Q, and eight of them drive lane samplers on both outputs.

- Input pair: a 5 um NMOS pair on a 0.5 mA tail mirrored from the buffer's own ibias diode, with 1.5 kohm rppd loads (0.75 V steered). The pair adds about 5 fF to each div2 output. A 10 um pair stops the divider at ss, so the pair stays small.
- First self-biased inverters: 75 fF of cap_cmim on each side into an inverter (6 um NMOS, 12 um PMOS) held at its own threshold by 10 kohm of rppd from output to input. The CML common mode and the inverter threshold need not match over the corners.
- Second self-biased inverters: the same again, AC-coupled through another 75 fF. The first inverter swings only about half the supply, and a DC-coupled inverter behind it moved the edges by its own threshold offset.
- Chain and drivers: two inverter stages per side (8/16 and 12/24 um) and a driver of 20/40 um into one lane_load.
- out follows inp and is taken from the an side, outb from the ap side. The two paths share nothing after the input pair.

## Power-down

The buffer parks itself when its bias stops, so it needs no pd port. A 1 um copy of the ibias diode holds the node park low against a weak PMOS (0.8 to 2.4 uA over the corners) while the mirror runs. When the bias block stops its mirrors, the copy's current falls below the pull-up and park rises. Park then does three things:

- It opens the 10 kohm feedback of all four self-biased inverters through transmission gates (2 um NMOS, 4 um PMOS).
- It pulls the inverter inputs of the out side to vss through 0.3 um NMOS and the second input of the outb side to vdd through a 0.3 um PMOS gated by run, so out settles at vss and outb at vdd. The two outputs then rest at opposite rails, as a differential clock that stopped would, and div30's phase ring, clocked by both, has a state in which no stage conducts.
- It pulls ibias to vss through a weak NMOS, since the diode alone lets the node fall only slowly below threshold.

A single NMOS in the feedback path was not enough, because its resistance followed the inverter output and the rectified current moved the self-bias point (the power-down note of the c2c). Leaving power-down, the bias block's 500 uA into each group of five buffers overcomes the five weak pull-downs, park falls and the feedback closes again. In a scratch copy of the nominal divider bench at tt with pd falling at 3 ns, ibias came back to 0.438 V and the first lane0_i edge came at 20.3 ns, most of the wait being the bias block's own start-up. Without the pull-down on ibias it came at 18.6 ns. The supply current in power-down is in the power-down note of the c2c.

| Port | Direction | Connection |
|---|---|---|
| inp, inn | in | ip, in or qp, qn of div2 |
| out, outb | out | lane sampler clocks, div30 ck and ckb (I) |
| ibias | in | 100 uA into the diode NMOS (500 uA into five in parallel in the top level) |
| vdd, vss | supply | |

## Results

The buffer has no bench of its own. It is measured in the divider bench, loaded as in the top level, where lane 0's I and Q buffers set the I/Q spacing and lane 0's I buffer sets duty_pct. The figures and currents are in the divider's design note.

The mismatch of the buffer still sets most of the I/Q spacing error. A standalone testbench outside the project (one c2c with both outputs on lane_load, 8 fixed seeds) gave an out edge sigma of 1.9 ps at tt, 3.4 ps at ss and 1.6 ps at ff for this buffer, against 2.6, 18.6 and 1.7 ps for the buffer with one self-biased stage. The conditions of that study are in the divider's attempts record.
