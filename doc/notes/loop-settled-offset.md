# Settled error of the loop is the TDC's zero

The first settling runs held lock 13 to 34 ps from FREF, and it was not known whether the TDC's zero moved with the way the loop drives it or the loop sat in a dead band of the quantised filter.

Both loop runs now read the TDC word as the logic samples it and place the boundary between 16 and 17 ones from each pair of pin error and word. In the settling run at tt (`signoff sim signoff/omelock.toml loop --corner tt`, commit 0e8e684, logic with the residue carry), the pin error over the last 32 cycles was -13.39 ps mean and 1.70 ps rms, the offset read from the same cycles was -13.33 ps, and the error less the offset was -0.05 ps, with the word averaging 16.5 ones. The loop therefore sits on the TDC's zero, and no dead band is left once the residue is carried.

The zero itself depends on the drive. The transfer run of the TDC module put the 16/17 boundary at -2.44 ps, and the ten transistor cycles of the same run, where the top level drives the TDC, at -1.04 ps. The settling run's deck drives FREF onto the TDC through the bench's inverters with no wire and without the retime flop's load, which is the likeliest reason its zero lands 12 ps away; we have not checked it with a run. We read the settled error of the top level as the transistor run's offset, and the settling run as a check that the loop settles on whatever zero the TDC has.

Next step: load the settling run's FREF with the top level's wire and the retime flop, so that its zero follows the top level's.
