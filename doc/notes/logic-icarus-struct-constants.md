# Struct constants under Icarus

The sequencer settings were first written as packed struct constants with named members ('{start_cycles: 8'd16, ...}), and the settings module read the bounds as SettingsLow.start_cycles. Icarus 13 refused both: it gave a syntax error on the named assignment pattern in the package, and "Parameter name SettingsLow can't have member names" on every member select.

## Fix

The constants are plain concatenations in the order of the struct's fields, one field a line with its name in a comment. The settings module assigns SettingsLow and SettingsHigh to two signals of type settings_t and selects members from those, which Icarus, Verilator and yosys (read_slang) all accept.

Verilator's lint, which vlnggen runs with warnings as errors, stopped the co-simulation build on a sum of a 22-bit concatenation and the 26-bit offset (WIDTHEXPAND). The filter now forms e_q as an explicit 27-bit signed wire.
