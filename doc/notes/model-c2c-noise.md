# c2c noise read at its output

Our first buffer-noise run read the c2c's .noise at its CMOS output, with the tank held at its crossing. At tt it gave 1.2 V rms over 1 kHz to 20 GHz and an edge jitter of 3 ps, which would have been the largest source in the budget.

The cause is the operating point. The c2c's self-biased inverters sit at their trip points there, where their small-signal gain is large, and .noise multiplies the input pair's noise by that gain over the whole sweep. No edge ever sees that gain, because the inverters pass through their trip points within a few picoseconds.

We now read the noise and the slew at the outputs of the c2c's input pair (xc2c.an, xc2c.ap), in the switching-noise run and the kick run. At tt that gives 0.03 ps of edge jitter. The inverters' own noise is left out, which is small next to the input pair's at their slew.
