# div30: a release edge lost to the clock mux at ss in the loop bench

## Cause

In the clean-clone CI run of 423de41 (CI8) the loop bench locked at ss, but its transistor run printed realigned_error_ps = 578.9: the first realigned FDIV edge came at 20.789 ns against the FREF edge at about 20.21 ns. The div30 bench at ss gives 78.9 to 259.2 ps over a continuous FREF phase, so this edge is a whole half-rate period (533 ps) later than the bench allows. The loop bench's reference source times its tracked edges from that edge, so the loop rows did not see it.

A copy of the ss transistor deck stopped at 23 ns, with div30's and the retime block's nodes written (scratch run, extracted DCO and schematic blocks), showed the sequence around the realigning FREF edge at 12.21 ns:

| Time (ns) | Event |
|---|---|
| 12.49, 12.59, 12.69, 12.81 | FREF samples 1, 2, 3 and 0 rise, so sample 1 caught FREF first |
| 13.20, 13.31 | sel changes from code 2, left by the preset FREF edges at power-up, to code 1 |
| 13.45 | trig rises (synchroniser 1 at 13.33) |
| 13.45 to 13.56 | the select latch, open while rel1 is high, passes the code: the mux gate of ph2 shuts and that of ph1 opens |
| 13.49 | the request falls |
| 13.36 to 14.01 | the release clock stays high: rm sits at 0.53 to 0.87 V while ph1 is high and ph2 low with both gates half open, so the edge at about 13.9 ns is lost |
| 14.49 | rel1 takes the low request one release edge late |

The code path waits for the select flops of the later samples and the encoder, and at ss it settled about 1.3 ns after the FREF edge, after the trigger. The design relies on the code settling while the request is still high, so that a short pulse on the release clock moves no flop; here the switch fell on a release edge after the request had fallen. The div30 bench's schedule puts a FREF edge 3.5 ns after each realignment, so the code before a realignment comes from a FREF phase that this schedule fixes. Which code changes its runs at ss contain was not read; none of its residuals is a half-rate period late. The bench reads six phases of the FREF edge and then halves the brackets around the residual's jumps, so a band of late edges narrower than the space between the phases it reads can go unread. That is not why it shows none at ss: single realignments of the div30 bench's deck at ss (the schedule of the model bench's reading, CI8's netlist, schematic, a scratch script) on a grid of 48 FREF phases 11.1 ps apart gave residuals of 87.8 to 245.3 ps, none late. So the loop deck differs from the div30 bench in something that this sequence needs: the code left by the preset FREF edges, FREF's drive and load (a kit inverter of size 4 into the TDC, retime and logic), I and Ib from the DCO and div2 in place of the bench's sine drive, or arm's timing. Which one was not found.

## Effect

With the residual centred at +579 ps (grid as measured) the model's cold start at ss settled in none of four FREF phases, and at +450 ps in three of four (omelock.sequence on CI8's ss parameters, scratch script). A cold start at ss can therefore fail wherever the FREF phase leads to this switch. How wide that band of phases is was not measured.

## Not mended

Candidate fixes, none run: settle the code before the trigger (a faster select path at ss, or the trigger one synchroniser stage later with one release flop fewer), or a mux that switches only while its release clock is low. Each moves the residual at every corner and needs the div30, model and loop benches again, and a div30 bench case that reproduces this sequence, which the present bench does not. The fault is listed (realign_slip_ss).
