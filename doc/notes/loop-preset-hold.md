# Stored codes at the operating point

The first transistor runs started from the operating point with every bank input low and the logic in reset, and the stored codes reached the DCO only when the logic was written a few nanoseconds later. The switch nodes of the PVT and ACQ banks then settle for tens of nanoseconds (design review, R3-2), so the tracked cycles ran on a moving frequency.

Cause: d_cosim does not evaluate its model at the operating point. At time zero it passes the inputs in but leaves every output at zero, and the model is first stepped after the first accepted time point, with the model's output delay after that. The Verilator shim of ngspice 45 also ignores sim_args, so a plusarg cannot preset the logic's state either.

Fix: the bank outputs of the logic pass through one XSPICE gate each before their bridges. A small d_source holds a hold line high from time zero; an OR gate then forces a bank bit that is 1 in the stored codes, and an AND gate with the inverted hold forces a 0. The logic is written with G, PVT and ACQ on short reference cycles, and the hold is released once its own registers give the same codes, so the bank inputs never move. The run prints codes_held, which is 1 only when the PVT and ACQ pins show the stored codes from time zero to the end. In a 0.3 ns test at tt the operating point showed PVT 19, ACQ 5 and TRK 8 on the pins.
