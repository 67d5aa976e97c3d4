# Logic co-simulation

The loop bench runs the logic inside ngspice through the XSPICE d_cosim model, with the RTL compiled by Verilator into a shared library. The wrapper omelock_cosim gives omelock_logic two 32-bit input vectors and one 30-bit output vector. It adds no logic.

## Build

`make cosim` runs:

```
rm -rf build/cosim && mkdir -p build/cosim
ln -s ../../rtl/omelock_cosim.sv build/cosim/omelock_cosim.v
cd build/cosim && ngspice vlnggen -- --top-module omelock_cosim \
    ../../rtl/omelock_pkg.sv ../../rtl/omelock_divider.sv ... ../../rtl/omelock_tdc_decode.sv omelock_cosim.v
```

The sources are the package first, then every other rtl/omelock_*.sv file but the wrapper, in name order. vlnggen names the library after the first argument that ends in .v, hence the link. The result is build/cosim/omelock_cosim.so, and the port order it used is listed in build/cosim/omelock_cosim_obj_dir/inputs.h and outputs.h. The build takes about 16 s with the sequencer.

## Bit maps

The instance lists every input bit, then every output bit, in the order below (index 0 first). Buses run from the most significant bit down, because that is how the shim maps vector bits.

| d_cosim input | Signal |
|---|---|
| 0 | clk (FREF) |
| 1 | rst_n |
| 2 | pd |
| 3 | we |
| 4 to 7 | addr[3] to addr[0] |
| 8 to 31 | wdata[23] to wdata[0] |
| 32 to 63 | tdc_q[31] to tdc_q[0] |

| d_cosim output | Signal |
|---|---|
| 0 | arm |
| 1 to 5 | pvt[4] to pvt[0] |
| 6 to 10 | acq[4] to acq[0] |
| 11 to 26 | trk[15] to trk[0] |
| 27 | lock |
| 28 | lol |
| 29 | cal_fail |

The model line used so far is `.model logic d_cosim simulation="build/cosim/omelock_cosim.so" delay=100p`. The delay must be given, since d_cosim defaults to 1 ns. All outputs read 0 until the first clock edge in reset.

## Register presets

The bench drives rst_n, pd, we, addr and wdata from one d_source, and the clock from FREF through an adc_bridge with explicit 1 ps delays. omelock.loopfilter.register_vectors(writes, first_rise, period, reset_cycles) writes the d_source rows for a list of (address, data) writes:

- every row is a time followed by 29 states (rst_n, pd, we, addr[3:0], wdata[23:0], most significant bit first), written as 0s or 1s;
- rows change 2 ns after a FREF rising edge, clear of both clock edges;
- rst_n is low from time 0 for reset_cycles rising edges, so that the flops see reset with the clock running;
- write n is taken at rising edge reset_cycles + n + 1, counting the edge at first_rise as edge 0, and the last row drops we.

An input that changed at the same instant as clk would be applied before the clock in the same evaluation. The rows avoid that by their offset, and a bench that drives inputs some other way must keep them off the clock edges too.

A preset for a run that starts in lock would write GAIN, INTEG, PVT and ACQ, then CTRL with mode track_wide (auto_gear cleared for a comparison in the wide gear). Formats are in Logic registers.

## Smoke test

tests/cases/cosim_smoke.sp loads the library, clocks it at 125 MHz, presets G = 16.0 and I = 0.25, enters track_wide, and steps the TDC word from 16 to 21 ones after 10 cycles. Its vector files come from `python3 -m omelock.loopfilter`. The deck prints the tracking code 3 ns after every rising edge, and tests/test_loopfilter.py compares the 16 codes with the bit-true copy.

| Rising edges | TRK from ngspice | TRK from the copy |
|---|---|---|
| 0 to 5 (reset, presets) | 8 | 8 |
| 6 to 10 | 13 | 13 |
| 11 to 13 | 2 | 2 |
| 14 and 15 | 1 | 1 |

These figures come from `ngspice -b tests/cases/cosim_smoke.sp` with the library built as above. The deck takes well under a second.
