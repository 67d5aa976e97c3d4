# c2c: lane clock short of full swing at ss

## Cause

At ss (1.14 V, 125 C) the divider swing into the c2c falls to 0.27 V peak to peak, and the c2c tail mirror sits at 0.13 V. The input stage then gains about one, and the inverters behind the self-biased stage do not reach the rails within a half period. The nominal ss run put the lane clock between 0 and 1.04 V with a 38 % duty cycle, and under mismatch 12 of 30 ss samples lost their Q edges.

## Fix tried

One more inverter stage was added to each path and the driver grew to 20/40 um, so out is now taken from the an side. A wider input pair was tried first, but its load on the divider outputs stopped the division by two.

## Status

Not fixed. With the extra stage, 7 of 30 ss samples still lost their I edges and the other 23 spread from 9 to 161 deg. The small divider swing at ss is the most likely cause, because a few millivolts of c2c input offset then move the edges by tens of picoseconds. Whether the failing samples stop in div2 or in the c2c was not traced. The next step is a larger divider swing at ss (latch current or load) before any change to the c2c.
