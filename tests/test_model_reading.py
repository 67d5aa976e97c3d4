import math

import numpy as np
import pytest
from scipy import signal

from omelock import plant
from omelock.model import estimate, lock, response

F_REF = 125e6
CYCLES = 65536          # half the bench's record, to keep each test under a minute
SEEDS = (1, 2)
POSITIONS = (0.5,)


class LinearLoop:
    """The sampled loop of response.discrete_response as difference equations, with no quantiser."""

    def __init__(self, alpha, rho, loop_gain=1.0):
        self.alpha, self.rho, self.loop_gain = alpha, rho, loop_gain
        self.edge = self.steer = self.integ = 0.0

    def run(self, reference):
        edges = np.empty(len(reference))
        for k, value in enumerate(reference):
            error = self.edge - value
            self.edge -= self.loop_gain * self.steer
            self.steer = self.alpha * error + self.integ
            self.integ += self.rho * error
            edges[k] = self.edge
        return lock.Trace(np.zeros(len(reference)), edges, np.full(len(reference), plant.TRK_UNITS // 2))


def linear_readings(loop_gain):
    alpha, rho = estimate.loop_coefficients()
    return lock.read_loop(lambda position, seed: LinearLoop(alpha, rho, loop_gain), F_REF, 7e-12, (0.0,), SEEDS,
                          CYCLES)


def band_density(sequence, low, high):
    frequency, density = signal.welch(sequence, fs=F_REF, nperseg=4096)
    return float(np.mean(density[(frequency >= low) & (frequency <= high)]))


# STIMULUS
def test_stimulus_has_its_rms_and_nothing_outside_its_band():
    sequence = lock.stimulus(CYCLES, 5e-12, 1, F_REF)
    assert np.std(sequence) == pytest.approx(5e-12, rel=1e-9)
    frequency, density = signal.periodogram(sequence, fs=F_REF)
    low, high = lock.STIMULUS_BAND_HZ
    outside = (frequency < low) | (frequency > high)
    assert density[outside].sum() < 1e-12 * density.sum()


def test_stimulus_rises_as_one_over_f_squared_below_its_corner():
    sequence = lock.stimulus(4 * CYCLES, 5e-12, 1, F_REF)
    corner = lock.STIMULUS_CORNER_HZ
    ratio = band_density(sequence, 0.18e6, 0.22e6) / band_density(sequence, 2.7e6, 3.3e6)
    assert ratio == pytest.approx((1 + (corner / 0.2e6) ** 2) / (1 + (corner / 3e6) ** 2), rel=0.25)


def test_stimulus_repeats_with_its_seed():
    first = lock.stimulus(CYCLES, 5e-12, 3, F_REF)
    assert np.array_equal(first, lock.stimulus(CYCLES, 5e-12, 3, F_REF))
    assert abs(np.corrcoef(first, lock.stimulus(CYCLES, 5e-12, 4, F_REF))[0, 1]) < 0.5


# CROSS-SPECTRAL ESTIMATE
def test_cross_response_reads_a_gain_and_a_delay_both_ways():
    reference = lock.stimulus(CYCLES, 7e-12, 1, F_REF)
    edges = 0.5 * np.roll(reference, 3)
    _, forward = lock.cross_response(reference, edges, F_REF)
    _, backward = lock.cross_response(edges, reference, F_REF)
    assert forward == pytest.approx(0.5, rel=1e-3)
    assert backward == pytest.approx(2.0, rel=1e-3)


def test_cross_response_follows_a_first_order_low_pass():
    pole = math.exp(-2 * math.pi * 1e6 / F_REF)
    reference = lock.stimulus(CYCLES, 7e-12, 1, F_REF)
    edges = signal.lfilter([1 - pole], [1, -pole], reference)
    frequency, magnitude = lock.cross_response(reference, edges, F_REF)
    exact = np.abs((1 - pole) / (1 - pole * np.exp(-2j * math.pi * frequency / F_REF)))
    assert magnitude == pytest.approx(exact, rel=0.02)
    assert response.bandwidth(frequency, magnitude) == pytest.approx(1e6, rel=0.03)


def test_linear_loop_reads_the_linear_figures():
    """The design loop with no quantiser must read within 0.05 MHz and 0.05 dB of omelock.model.response."""
    alpha, rho = estimate.loop_coefficients()
    bandwidth, peaking = response.linear_figures(alpha, rho, F_REF)
    for reading in linear_readings(1.0):
        assert reading.bandwidth_hz == pytest.approx(bandwidth, abs=0.05e6)
        assert reading.peaking_db == pytest.approx(peaking, abs=0.05)


def test_linear_loop_at_half_the_gain_reads_lower():
    nominal = lock.judged(linear_readings(1.0))
    half = lock.judged(linear_readings(0.5))
    assert half["bandwidth_hz"] < 0.7 * nominal["bandwidth_hz"]
    assert half["peaking_db"] > nominal["peaking_db"] + 0.3


# GARBLED INPUT
@pytest.mark.parametrize("damage", ["nan", "short", "length", "empty"])
def test_a_garbled_record_is_refused(damage):
    reference = lock.stimulus(CYCLES, 7e-12, 1, F_REF)
    edges = 0.9 * reference
    if damage == "nan":
        edges[1000] = math.nan
    elif damage == "short":
        reference, edges = reference[:4000], edges[:4000]
    elif damage == "length":
        edges = edges[:-1]
    else:
        reference = np.zeros_like(reference)
    with pytest.raises(ValueError):
        lock.cross_response(reference, edges, F_REF)


def test_a_band_the_stimulus_does_not_cover_is_refused():
    reference = lock.stimulus(CYCLES, 7e-12, 1, F_REF)
    with pytest.raises(ValueError, match="no power"):
        lock.cross_response(reference, reference, F_REF, band=(0.15e6, 8e6))


# JUDGED FIGURES
def test_judged_takes_the_worst_in_either_order():
    readings = [lock.Reading(0.0, 1, 1.8e6, 1.3), lock.Reading(0.5, 2, 2.6e6, 1.0)]
    for order in (readings, readings[::-1]):
        figures = lock.judged(order)
        assert figures["bandwidth_hz"] == 2.6e6 and figures["peaking_db"] == 1.3
        assert figures["bandwidth_min_hz"] == 1.8e6 and figures["bandwidth_max_hz"] == 2.6e6
        assert figures["peaking_min_db"] == 1.0
    low = [lock.Reading(0.0, 1, 1.3e6, 1.0), lock.Reading(0.5, 1, 2.6e6, 1.2)]
    assert lock.judged(low)["bandwidth_hz"] == 1.3e6
    assert lock.judged(low[::-1])["bandwidth_hz"] == 1.3e6
    with pytest.raises(ValueError):
        lock.judged([])


# QUANTISED LOOP AT TT
@pytest.fixture(scope="module")
def tt():
    params = plant.Parameters.for_corner("tt")
    gain = lock.normalised_gain(params, *lock.lock_codes(params))
    return params, gain


def quantised(tt, stimulus_steps=lock.STIMULUS_STEPS, gain_scale=1.0, cycles=CYCLES):
    params, gain = tt
    return lock.judged(lock.quantised_figures(params, POSITIONS, SEEDS, gain * gain_scale, cycles, stimulus_steps,
                                              workers=1))


@pytest.fixture(scope="module")
def tt_reading(tt):
    return quantised(tt)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_reading_holds_from_half_to_twice_the_stimulus(tt, tt_reading, scale):
    changed = quantised(tt, lock.STIMULUS_STEPS * scale)
    assert changed["bandwidth_hz"] == pytest.approx(tt_reading["bandwidth_hz"], abs=0.1e6)
    assert changed["peaking_db"] == pytest.approx(tt_reading["peaking_db"], abs=0.1)


def test_quantised_loop_at_half_the_gain_reads_lower(tt, tt_reading):
    half = quantised(tt, gain_scale=0.5)
    assert half["bandwidth_hz"] < 0.75 * tt_reading["bandwidth_hz"]


def test_a_stimulus_that_rails_trk_fails(tt):
    with pytest.raises(lock.LockError, match="rail"):
        quantised(tt, stimulus_steps=6.0, cycles=2 * lock.SEGMENT)
