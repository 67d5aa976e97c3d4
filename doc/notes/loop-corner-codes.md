# Stored codes miss the top-level DCO at ss and ff

The loop bench locks at tt, but at ss and ff the ten transistor cycles do not close the phase. The settling runs, on the behavioural oscillator, lock at all three corners at 0.62 us.

| Corner | First error (ps) | Last error (ps) | TRK over the window | correction_ok |
|---|---|---|---|---|
| tt | -176 | -64 | 8 down to 0 | 1 |
| ss | +384 | +607 | 8 up to 16 | 0 |
| ff | -343 | -359 | 8 down to 0 | 0 |

The bank moves the right way at every corner, but at ss and ff the phase keeps drifting with TRK on its rail, about 22 ps a cycle at ss. That is a frequency error near 20 MHz, more than the tracking span of about 14 MHz. The first errors are also beyond TV/2 at ss and ff, so the realignment does not centre FDIV there (div30 fails its own bench at ss).

Cause, as far as these runs show: the stored codes come from a DCO search on the DCO cell with div2 and the bias cell alone. In the top level the bias block also feeds ten c2c, div2 drives its real loads, and the DCO's frequency moves with its amplitude by about 0.3 %, so a few percent of tail current shift the frequency by several MHz. We have not yet measured the DCO's frequency inside the top level to confirm this.

Next step: search the codes on a deck that loads the bias block and div2 as the top level does (or on the top level with the TDC and logic idle), and fix div30 at ss. The row lock_corners stays in the pending list until then.
