from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import signal

from omelock import loopfilter as logic
from omelock import plant
from omelock.model import response

POSITIONS = (0.0, 0.25, 0.5, 0.75)   # where the lock point sits between two tracking codes
WARM_UP = 600


class LockError(RuntimeError):
    """A loop that does not stay in lock in the model."""


# OPERATING POINT
def lock_codes(params, trk=plant.TRK_UNITS // 2):
    """PVT and ACQ whose frequency at mid tracking code lies nearest the target."""
    dco = plant.Dco(params)
    return min(((pvt, acq) for pvt in range(1 << plant.PVT_BITS) for acq in range(1 << plant.ACQ_BITS)),
               key=lambda codes: abs(dco.frequency_hz(*codes, trk) - params.f_target_hz))


def tracking_unit_hz(params, pvt, acq, trk=plant.TRK_UNITS // 2):
    """Local frequency step of one tracking unit, the mean of the steps either side of trk."""
    dco = plant.Dco(params)
    return (dco.frequency_hz(pvt, acq, trk + 1) - dco.frequency_hz(pvt, acq, trk - 1)) / 2


def drift_per_unit(params, unit_hz):
    """Edge drift a reference cycle, in TDC steps, that one tracking unit causes: s = T_R unit / (f dt)."""
    return unit_hz / params.f_target_hz / params.f_ref_hz / params.tdc_step_s


def normalised_gain(params, pvt, acq):
    """G = 1 / s as gain normalisation lands it, rounded to the gain word's resolution."""
    gain = 1 / drift_per_unit(params, tracking_unit_hz(params, pvt, acq))
    return logic.gain_word(gain) / (1 << logic.GAIN_FRAC)


# QUANTISED LOOP IN LOCK
@dataclass
class Trace:
    error_s: np.ndarray       # FDIV - FREF at the TDC pins, each cycle
    fdiv_s: np.ndarray        # FDIV edge against the ideal FREF grid
    trk: np.ndarray


class LockedLoop:
    """The plant in the narrow gear with the bit-true filter, started in lock at a position
    between two tracking codes."""

    def __init__(self, params, position, seed=1, gain=None, pvt=None, acq=None):
        if pvt is None or acq is None:
            pvt, acq = lock_codes(params)
        self.pvt, self.acq = pvt, acq
        self.gain = normalised_gain(params, pvt, acq) if gain is None else gain
        self.pll = plant.Pll(params, seed=seed, pvt=pvt, acq=acq, trk=plant.TRK_UNITS // 2)
        self.tdc = plant.Tdc(params, seed=seed + 1000)
        target = params.f_target_hz
        self.pll.frequency_offset_hz = target - plant.Dco(params).frequency_hz(pvt, acq, 8 + position)
        self.pll.code_hz = plant.Dco(params).frequency_hz(pvt, acq, 8) + self.pll.frequency_offset_hz
        self.pll.error_s = params.tdc_offset_s
        self.logic = logic.LoopLogic(gain=logic.gain_word(self.gain), mode=logic.MODE_NARROW, auto_gear=False,
                                     pvt=pvt, acq=acq)
        self.logic.integ = logic.integ_word(position / self.gain)
        self.applied = self.logic.trk_code
        self.dither = logic.Dither()

    def step(self, reference_s=0.0):
        """One reference cycle with the FREF edge moved by reference_s; returns the pin error."""
        error = self.pll.error_s - reference_s
        word = self.tdc.word(error, self.dither.code)
        self.dither.step(self.logic.tracking(False) and self.logic.mode == logic.MODE_NARROW)
        decided = self.logic.cycle(word).trk_code
        self.pll.cycle(self.pvt, self.acq, self.applied)
        self.applied = decided
        return error

    def run(self, reference):
        errors, edges, codes = [], [], []
        for value in reference:
            errors.append(self.step(value))
            edges.append(self.pll.error_s)
            codes.append(self.applied)
        return Trace(np.array(errors), np.array(edges), np.array(codes))


# LOOP READING
# The FREF edges carry Gaussian phase noise, flat above STIMULUS_CORNER_HZ and rising as 1/f^2
# below it. The flat part keeps the TDC input near half a step rms, so the TDC works over several
# thresholds and not as a bang-bang detector. The 1/f^2 part adds signal at the peak, where the
# loop follows it and it takes little TRK range. Twice this rms still keeps TRK off its rails at tt.
STIMULUS_STEPS = 1.0                  # rms of the FREF edge stimulus, in TDC steps
STIMULUS_BAND_HZ = (0.1e6, 4e6)
STIMULUS_CORNER_HZ = 1e6
STIMULUS_SEED = 5000                  # offset of the stimulus generator's seed from the plant's
SEEDS = (1, 2, 3, 4)
READ_CYCLES = 131072
SEGMENT = 4096
SMOOTHING = 0.2                       # each |H| is the mean over this fraction of its frequency, in log
READ_BAND_HZ = (0.15e6, 3.2e6)
TARGET_HZ = 2e6


@dataclass
class Reading:
    position: float
    seed: int
    bandwidth_hz: float
    peaking_db: float


def stimulus(cycles, rms_s, seed, f_ref, band=STIMULUS_BAND_HZ, corner=STIMULUS_CORNER_HZ):
    """FREF edge offsets, one a cycle: Gaussian, density 1 + (corner / f)^2 inside band, rms exactly rms_s."""
    generator = np.random.default_rng(seed + STIMULUS_SEED)
    frequency = np.fft.rfftfreq(cycles, 1 / f_ref)
    shape = np.zeros_like(frequency)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise ValueError("the stimulus band holds no frequency of a record this long")
    shape[inside] = np.sqrt(1 + (corner / frequency[inside]) ** 2)
    spectrum = shape * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    sequence = np.fft.irfft(spectrum, cycles)
    return rms_s * sequence / np.std(sequence)


def cross_response(reference, edges, f_ref, band=READ_BAND_HZ, segment=SEGMENT, smoothing=SMOOTHING):
    """Frequencies in band and |H| = |S_xy / S_xx| from the FREF stimulus x to the FDIV edges y.

    Welch segments with a Hann window give the ratio at each bin, and each point is the mean of
    the ratios within +-smoothing of it in log frequency.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.ndim != 1 or reference.shape != edges.shape:
        raise ValueError("the stimulus and the edges must be sequences of the same length")
    if reference.size < 2 * segment:
        raise ValueError(f"a reading needs at least {2 * segment} cycles, not {reference.size}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(edges))):
        raise ValueError("the stimulus or the edges hold a value that is not a finite number")
    if np.std(reference) == 0:
        raise ValueError("the stimulus is empty")
    frequency, cross = signal.csd(reference, edges, fs=f_ref, window="hann", nperseg=segment)
    _, auto = signal.welch(reference, fs=f_ref, window="hann", nperseg=segment)
    inside = frequency > 0
    frequency, cross, auto = frequency[inside], cross[inside], auto[inside]
    grid = frequency[(frequency >= band[0]) & (frequency <= band[1])]
    if grid.size < 2:
        raise ValueError("the band read holds fewer than two frequencies of the spectra")
    used = (frequency >= grid[0] * np.exp(-smoothing)) & (frequency <= grid[-1] * np.exp(smoothing))
    if np.min(auto[used]) < 1e-3 * np.max(auto[used]):
        raise ValueError("the stimulus has next to no power somewhere in the band read")
    ratio = np.abs(cross / auto)
    magnitude = [np.mean(ratio[np.abs(np.log(frequency / point)) <= smoothing]) for point in grid]
    return grid, np.array(magnitude)


def read_loop(make_loop, f_ref, rms_s, positions=POSITIONS, seeds=SEEDS, cycles=READ_CYCLES):
    """One Reading a position and seed; make_loop(position, seed) gives a loop with run(reference)."""
    readings = []
    for position in positions:
        for seed in seeds:
            loop = make_loop(position, seed)
            loop.run(np.zeros(WARM_UP))
            reference = stimulus(cycles, rms_s, seed, f_ref)
            trace = loop.run(reference)
            if np.any(trace.trk <= 0) or np.any(trace.trk >= plant.TRK_UNITS):
                raise LockError(f"TRK reached a rail at position {position}, seed {seed}")
            frequency, magnitude = cross_response(reference, trace.fdiv_s, f_ref)
            readings.append(Reading(position, seed, response.bandwidth(frequency, magnitude),
                                    response.peaking_db(magnitude)))
    return readings


def quantised_reading(params, gain, codes, position, seed, cycles, rms_s):
    def make_loop(position, seed):
        return LockedLoop(params, position, seed=seed, gain=gain, pvt=codes[0], acq=codes[1])

    return read_loop(make_loop, params.f_ref_hz, rms_s, (position,), (seed,), cycles)[0]


def quantised_figures(params, positions=POSITIONS, seeds=SEEDS, gain=None, cycles=READ_CYCLES,
                      stimulus_steps=STIMULUS_STEPS, workers=4):
    """Readings of the quantised loop in lock, workers at a time; a response that never falls to -3 dB raises."""
    codes = lock_codes(params)
    rms = stimulus_steps * params.tdc_step_s
    cases = [(position, seed) for position in positions for seed in seeds]
    if workers <= 1:
        return [quantised_reading(params, gain, codes, position, seed, cycles, rms) for position, seed in cases]
    with ProcessPoolExecutor(max_workers=min(workers, len(cases))) as pool:
        futures = [pool.submit(quantised_reading, params, gain, codes, position, seed, cycles, rms)
                   for position, seed in cases]
        return [future.result() for future in futures]


def judged(readings, target=TARGET_HZ):
    """The judged bandwidth (furthest from target, either side) and peaking (largest), with their spread."""
    if not readings:
        raise ValueError("no readings to judge")
    bandwidths = [reading.bandwidth_hz for reading in readings]
    peakings = [reading.peaking_db for reading in readings]
    return {
        "bandwidth_hz": max(bandwidths, key=lambda value: abs(value - target)),
        "bandwidth_min_hz": min(bandwidths),
        "bandwidth_max_hz": max(bandwidths),
        "peaking_db": max(peakings),
        "peaking_min_db": min(peakings),
    }


def wander(params, position, cycles=4000, seed=7, gain=None):
    """The pin error, FDIV edge and TRK code of each cycle in lock, with no tone."""
    loop = LockedLoop(params, position, seed=seed, gain=gain)
    loop.run(np.zeros(WARM_UP))
    trace = loop.run(np.zeros(cycles))
    return trace
