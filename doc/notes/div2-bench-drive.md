# div2: bench drive smaller than the tank

## Cause

The divider bench drove ckp and ckn with 0.225 V a side about vdd, while the DCO bench settles to 1.025 V (tt), 1.061 V (ss) and 1.041 V (ff) of differential peak amplitude at mid code, about 0.5 V a side. With the small drive the divider outputs swung only 0.27 V at ss, and 7 of 30 ss mismatch samples lost their I edges.

## Fix

The bench now drives 0.5 V a side behind 165 ohm per side, half of the 330 ohm tank resistance found at tt for the DCO. The drive amplitude must follow the DCO bench if the tank amplitude changes. With this drive the divider outputs swing about 0.63 V differential peak to peak at ss (ss sample 3, rerun in standalone ngspice from the signoff deck with the inner nets written out).

The larger drive alone did not make ss work with the buffer of the time, because the remaining failure was in the c2c (see the note on the c2c lane clock at ss).
