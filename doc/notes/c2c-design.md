# CML-to-CMOS buffer

## Design

Each c2c turns one CML phase from div2 into a full-swing CMOS clock and its complement. Ten are used, five on I and five on Q, and eight of them drive lane samplers on both outputs.

- Input pair: a 5 um NMOS pair on a 0.5 mA tail mirrored from the buffer's own ibias diode, with 1.2 kohm rppd loads (0.6 V swing). The pair adds about 5 fF to each div2 output.
- Coupling: 75 fF of cap_cmim on each side into a self-biased inverter (6 um NMOS, 12 um PMOS, 10 kohm rppd from output to input). The inverter sits at its own threshold, so the CML common mode and the inverter threshold need not match over the corners.
- Chain: three more inverter stages per side (6/12, 8/16 and 12/24 um) and a driver of 20/40 um into one lane_load. The fourth stage was added when three fell short of full swing at ss.
- out follows inp and is taken from the an side, outb from the ap side. The two paths share nothing after the input pair.

| Port | Direction | Connection |
|---|---|---|
| inp, inn | in | ip, in or qp, qn of div2 |
| out, outb | out | lane sampler clocks, div30 ck (I, out) or retime ck (Q, outb) |
| ibias | in | 100 uA into the diode NMOS (500 uA into five in parallel in the top level) |
| vdd, vss | supply | |

## Results

The buffer has no bench of its own. It is measured in the divider bench, loaded as in the top level, where lane 0's I and Q buffers set the I/Q spacing and lane 0's I buffer sets duty_pct. The figures are in the divider's design note.

The mismatch of the inverter chain moves the output edges by 1 to 1.4 ps (one sigma) per buffer. This was measured in a standalone testbench outside the project with 8 fixed seeds per variant, one c2c driven by an ideal 3.75 GHz CML pulse and loaded by two lane_load fixtures, and it is the largest single term in the I/Q spacing error.
