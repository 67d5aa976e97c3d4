# Package constants in port expressions under Icarus

The first cocotb run lost every write to INTEG. Icarus evaluated `we && (addr == AddrInteg)` in the port list of u_filter as 0, and the read of address 0x7 returned 0 as well, while Verilator ran the same source correctly.

## Cause

Icarus 13 misreads a constant that comes in through a wildcard package import when the constant first appears inside a port connection. The name then stays wrong in the rest of the module, which is why the case item for AddrInteg in the read mux failed too. A four-line test module showed the same with AddrGain, and `omelock_pkg::AddrInteg` written out in full worked.

## Fix

omelock_logic computes write_integ, mode_wdata and integ_wdata with continuous assignments and connects only plain signals to the submodules. New RTL keeps package constants out of port connections.
