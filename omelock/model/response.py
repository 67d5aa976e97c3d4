import math

import numpy as np

# LINEAR LOOP
# Closed-loop response from Digital Radio Processor (DRP) Alternative to Conventional RF,
# Closed-Loop Frequency Response:
#     H_cl(s) = N (alpha fR s + rho fR^2) / (s^2 + alpha fR s + rho fR^2)
# Here it is normalised to 1 at DC, so it applies to the edge time at FDIV and at the output alike.


def continuous_response(frequency, alpha, rho, f_ref):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (alpha * f_ref * s + rho * f_ref ** 2) / (s ** 2 + alpha * f_ref * s + rho * f_ref ** 2)


def open_loop_z(z, alpha, rho, loop_gain=1.0):
    """Open loop of the sampled loop with one cycle of latency.

    The word of cycle k sets TRK at the next rising edge, so it moves the FDIV edge of cycle
    k + 2: (z - 1) X = -g z^-1 (alpha + rho / (z - 1)) E, with g = G s the product of the gain
    word and the drift a unit causes, 1 after normalisation.
    """
    return loop_gain * (alpha * (z - 1) + rho) / (z * (z - 1) ** 2)


def discrete_response(frequency, alpha, rho, f_ref, loop_gain=1.0):
    """Closed-loop transfer from the FREF edge to the FDIV edge, z = exp(j 2 pi f / fR)."""
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / f_ref)
    loop = open_loop_z(z, alpha, rho, loop_gain)
    return loop / (1 + loop)


def bandwidth(frequency, magnitude):
    """First frequency at which |H| falls through 1/sqrt(2), interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    level = 1 / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    below = below[below > 0]
    if below.size == 0:
        raise ValueError("the response never falls below -3 dB in the frequencies given")
    index = below[0]
    low, high = magnitude[index - 1], magnitude[index]
    if low < level:
        raise ValueError("the response starts below -3 dB")
    fraction = (low - level) / (low - high)
    return float(10 ** (math.log10(frequency[index - 1])
                        + fraction * (math.log10(frequency[index]) - math.log10(frequency[index - 1]))))


def peaking_db(magnitude):
    return float(20 * math.log10(max(1.0, float(np.max(magnitude)))))


def linear_figures(alpha, rho, f_ref, loop_gain=1.0):
    frequency = np.logspace(4, math.log10(f_ref / 2), 3000)
    magnitude = np.abs(discrete_response(frequency, alpha, rho, f_ref, loop_gain))
    return bandwidth(frequency, magnitude), peaking_db(magnitude)
