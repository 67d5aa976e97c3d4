# Co-simulation ports wider than 32 bits

A first trial wrapper had a single 40-bit input vector and a 40-bit output vector that copied it. Under d_cosim, driving input bit 39 set output bits 39 and 32 together, so any single vector wider than 32 bits is garbled.

## Cause

The Verilator shim that vlnggen compiles builds its bit masks as `1 << n` on a plain int. For a 64-bit Verilator port the shift wraps at 32, and bit 31 sign-extends. Verilator also lists ports by storage class (8, 16, 32 and 64 bits) before declaration order, which is why a mix of narrow ports comes out reordered.

## Fix

omelock_cosim has two inputs of exactly 32 bits (bus_in and tdc_in, declared in that order, which is also their alphabetical order) and one 30-bit output. All three are in the 32-bit storage class, so their order is the declaration order. The co-simulation test reads inputs.h and outputs.h after every build and fails if the order or widths differ.
