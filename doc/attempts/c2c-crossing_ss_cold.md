# c2c: lane clock at ss and -40 C

The crossing configuration's row iq_spacing_nominal reads the I/Q spacing of the nominal divider bench. At the ss_cold crossing (ss, 1.14 V, -40 C, wcs passives) the bench gives no lane clock, so the row has no figure there. Every run below is the schematic divider bench at ss_cold.

## Attempt 1

The design as committed, with iout2 and iout3 from the beta multiplier (318 uA for each set of five buffers), run by `make crossings`.

- The post script found no rising I edge after the start-up.
- In a scratch copy of the same deck with more probes, the divider outputs swung 0.35 V each way differentially at half the tank frequency. lane0_i stayed between 0 and 0.12 V from 4 to 5 ns and between 0.06 and 0.35 V from 7 to 8 ns.

## Attempt 2

iout2 and iout3 taken half from the beta multiplier and half from the VGS over R reference, like iout0 (430 uA at ss_cold). Scratch copy of the deck, 16 ns.

- The input stage swung 0.38 V against 0.31 V, and the second self-biased inverter 0.37 V against 0.29 V.
- lane0_i made a few partial swings up to 0.85 V between 3 and 6 ns and then stayed between 0.86 and 1.18 V to the end of the run. The post script was not run on it, and no full-swing edge is seen in the waveform.

The best result is a lane clock that never reaches full swing. A buffer with more gain at a small overdrive has not been tried.
