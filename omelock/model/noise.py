import math

import numpy as np

from omelock import waves

# REFERENCE
# Assumed: a typical 125 MHz crystal oscillator, given as L(f) in dBc/Hz at its offsets and held
# flat beyond the last. No reference part has been chosen or measured.
REFERENCE_OFFSETS_HZ = (1e3, 1e4, 1e5, 1e6)
REFERENCE_DBC_HZ = (-120.0, -140.0, -150.0, -155.0)

BAND = (10e3, 62.5e6)


class NoiseError(ValueError):
    """A noise input that cannot be measured."""


# IMPULSE SENSITIVITY FUNCTION
def kick_phase_steps(edges, kicks, guard):
    """Delay each kick leaves on the zero crossings that follow it.

    edges holds every zero crossing of the differential output; the crossings are fitted as
    a + b n + c n^2 plus a step of the unknown delay d_k after each kick k. Crossings within guard
    of a kick are left out. Returns d_k in seconds, positive for a later crossing.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < kicks.size + 6 or kicks.size == 0:
        raise NoiseError("too few zero crossings for the kicks")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise NoiseError("the kicks must lie inside the crossings")
    keep = np.min(np.abs(edges[:, None] - kicks[None, :]), axis=1) > guard
    index = np.arange(edges.size, dtype=float)
    columns = [np.ones_like(index), index, index ** 2]
    columns += [(edges > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[keep]
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise NoiseError("two kicks fall between the same crossings")
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    return solution[3:]


def kick_phases(rising, kicks):
    """Phase of each kick in the cycle, 0 to 2 pi from the rising zero crossing before it."""
    rising = np.asarray(rising, dtype=float)
    index = np.searchsorted(rising, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= rising.size):
        raise NoiseError("a kick lies outside the rising crossings")
    return 2 * math.pi * (kicks - rising[index]) / waves.period(rising)


def phase_sensitivity(edges, rising, kicks, charge, guard):
    """h = delta phi / delta q at each kick's phase, in rad/C.

    A kick that delays the crossings by d retards the phase by 2 pi d / T.
    """
    if charge == 0:
        raise NoiseError("the kick charge is zero")
    period = waves.period(rising)
    delays = kick_phase_steps(edges, kicks, guard)
    phases = kick_phases(rising, kicks)
    order = np.argsort(phases)
    return phases[order], (-2 * math.pi * delays / period / charge)[order]


def periodic_interp(phase, phases, values):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.interp(np.mod(phase, 2 * math.pi), np.concatenate([phases - 2 * math.pi, phases, phases + 2 * math.pi]),
                     np.tile(values, 3))


# DCO PHASE NOISE
def dco_phase_noise(offsets, sensitivity, white, flicker):
    """One-sided S_phi(f) of the DCO at its own frequency, rad^2/Hz.

    From A General Theory of Phase Noise in Electrical Oscillators (impulse sensitivity function,
    cyclostationary sources), with h = Gamma / q_max measured directly:
        S_phi(f) = [ mean(h^2 S_white) + (mean(h sqrt(S_flicker(f))))^2 ] / (2 pi f)^2
    sensitivity, white and flicker are given at the same bias points, spread evenly over a cycle;
    flicker is a function of the offset that returns one row a bias point.
    """
    offsets = np.asarray(offsets, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white_term = np.mean(sensitivity ** 2 * np.asarray(white, dtype=float))
    result = []
    for offset in offsets:
        upconverted = np.mean(sensitivity * np.sqrt(np.asarray(flicker(offset), dtype=float))) ** 2
        result.append((white_term + upconverted) / (2 * math.pi * offset) ** 2)
    return np.array(result)


def walk_per_cycle(s_phi_white, offset, f_carrier, f_ref):
    """rms edge wander a reference cycle of a random walk with one-sided S_phi(offset) at f_carrier.

    A walk of sigma a cycle has S_x(f) = 2 sigma^2 f_ref / (2 pi f)^2 in s^2/Hz.
    """
    s_time = s_phi_white / (2 * math.pi * f_carrier) ** 2
    return math.sqrt(s_time * (2 * math.pi * offset) ** 2 / (2 * f_ref))


# TDC AND TRACKING QUANTISATION
def tdc_floor(step, output_period, f_ref):
    """In-band L from the TDC, per Digital Radio Processor (DRP) Alternative to Conventional RF,
    Phase Noise Due to TDC:  L = (2 pi)^2 / 12 (dt / TV)^2 / fR."""
    return (2 * math.pi) ** 2 / 12 * (step / output_period) ** 2 / f_ref


def tracking_quantisation(unit_hz, f_dco, f_ref, f_out):
    """One-sided S_phi at the output from the tracking bank's rounding with its residue carried.

    The carried residue shapes the frequency error by (1 - z^-1), so the edge error it leaves is
    white: dt_q = q T_R unit / f_dco with q uniform over one unit.
    """
    step = unit_hz / f_dco / f_ref
    return 2 * (2 * math.pi * f_out) ** 2 * step ** 2 / 12 / f_ref


def white_edge_noise(sigma, edge_rate, f_out):
    """One-sided S_phi at the output of white edge jitter sigma sampled at edge_rate."""
    return 2 * (2 * math.pi * f_out) ** 2 * sigma ** 2 / edge_rate


def reference_noise(offsets):
    """One-sided S_phi of the assumed reference, 2 L(f), from its table."""
    level = np.interp(np.log10(offsets), np.log10(REFERENCE_OFFSETS_HZ), REFERENCE_DBC_HZ)
    return 2 * 10 ** (level / 10)


# INTEGRATION
def integrated_jitter(offsets, s_phi, f_out, band=BAND):
    """rms jitter in seconds: sqrt(integral of S_phi over the band) / (2 pi f_out)."""
    offsets = np.asarray(offsets, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if offsets.size < 2 or offsets.shape != s_phi.shape:
        raise NoiseError("a spectrum needs two or more points and one value each")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise NoiseError("a spectrum holds a negative or non-finite density")
    if np.any(np.diff(offsets) <= 0) or offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the offsets must rise and cover the band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2000)
    density = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(s_phi, 1e-300))))
    return math.sqrt(np.trapezoid(density, grid)) / (2 * math.pi * f_out)


def offsets_grid(band=BAND, points=400):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)
