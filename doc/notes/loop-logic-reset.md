# Logic never reset in the loop decks

The first transistor run from held codes read TRK 0 from the hold's release at 3.6 ns until the wide gear was written, and from then on TRK stayed at 8 while the word read 17 and 18 ones. The DCO therefore ran 8 tracking units low through the realignment, and the loop did not act on the step.

Cause: the deck held rst_n low from time zero and raised it with the first write. Verilator starts every input of the model at 0, so the co-simulated logic saw no falling edge of rst_n, and its asynchronous reset never acted. Every register kept Verilator's initial value of zero, so TRK read 0 and G was 0 until written; with the sequencer in the logic, a reset-less start also leaves its state register wherever zero puts it. A deck that raised rst_n at time zero and lowered it 0.1 ns later got no outputs from the model at all, which we did not follow further.

Fix: both loop decks give rst_n low at time zero, high at 0.2 ns, low again at 0.25 ns and high with the first write at 0.3 ns. In a logic-only deck with the transistor run's register rows and a fixed word of 17 ones, TRK then read 8 from the operating point through the release, went to 9 on the first tracked update and back to 8 on the next, as the residue carry should, and PVT and ACQ read the stored codes.
