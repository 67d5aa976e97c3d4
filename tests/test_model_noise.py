import math

import numpy as np
import pytest

from omelock.model import noise

F_OUT = 3.75e9


def test_tdc_floor_known_value():
    level = noise.tdc_floor(12e-12, 266.7e-12, 125e6)
    assert 10 * math.log10(level) == pytest.approx(-102.73, abs=0.02)
    assert noise.tdc_floor(24e-12, 266.7e-12, 125e6) == pytest.approx(4 * level)


def test_tdc_floor_over_the_loop_bandwidth_gives_the_plan_figure():
    offsets = np.array([1e4, 3.75e6, 3.7501e6, 62.5e6])
    density = np.array([1.0, 1.0, 1e-30, 1e-30]) * 2 * noise.tdc_floor(12e-12, 266.7e-12, 125e6)
    assert noise.integrated_jitter(offsets, density, F_OUT) == pytest.approx(0.85e-12, rel=0.02)


def test_flat_spectrum():
    offsets = np.array([1e3, 1e8])
    density = np.array([1e-12, 1e-12])
    expected = math.sqrt(1e-12 * (62.5e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert noise.integrated_jitter(offsets, density, F_OUT) == pytest.approx(expected, rel=1e-3)


def test_one_over_f_squared_spectrum():
    offsets = np.logspace(3, 8, 200)
    density = 1e-3 / offsets ** 2
    expected = math.sqrt(1e-3 * (1 / 10e3 - 1 / 62.5e6)) / (2 * math.pi * F_OUT)
    assert noise.integrated_jitter(offsets, density, F_OUT) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("offsets, density", [
    ([1e3, 1e8], [1e-12, -1e-12]),
    ([1e5, 1e8], [1e-12, 1e-12]),
    ([1e8, 1e3], [1e-12, 1e-12]),
    ([1e3, 1e8], [1e-12, float("nan")]),
    ([1e3], [1e-12]),
])
def test_bad_spectra_fail(offsets, density):
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, density, F_OUT)


def test_walk_round_trip():
    sigma, f_ref, offset, carrier = 0.1e-12, 125e6, 1e6, 7.5e9
    s_time = 2 * sigma ** 2 * f_ref / (2 * math.pi * offset) ** 2
    s_phi = s_time * (2 * math.pi * carrier) ** 2
    assert noise.walk_per_cycle(s_phi, offset, carrier, f_ref) == pytest.approx(sigma)


def test_walk_matches_a_simulated_random_walk():
    sigma, f_ref = 0.1e-12, 125e6
    steps = np.random.default_rng(3).normal(0, sigma, (64, 4096))
    walk = np.cumsum(steps, axis=1)
    spectrum = np.mean(np.abs(np.fft.rfft(walk, axis=1)) ** 2, axis=0) * 2 / (f_ref * 4096)
    frequency = np.fft.rfftfreq(4096, 1 / f_ref)
    band = (frequency > 0.5e6) & (frequency < 2e6)
    s_time = np.mean(spectrum[band] * (2 * math.pi * frequency[band]) ** 2)
    assert math.sqrt(s_time * (2 * math.pi) ** 2 / (2 * f_ref) / (2 * math.pi) ** 2) == pytest.approx(sigma, rel=0.1)


def test_tracking_quantisation_white_edge():
    level = noise.tracking_quantisation(0.85e6, 7.5e9, 125e6, F_OUT)
    step = 0.85e6 / 7.5e9 / 125e6
    assert level == pytest.approx(2 * (2 * math.pi * F_OUT) ** 2 * step ** 2 / 12 / 125e6)
    jitter = noise.integrated_jitter([1e3, 1e8], [level, level], F_OUT)
    assert jitter == pytest.approx(step / math.sqrt(12) * math.sqrt((62.5e6 - 10e3) / 62.5e6), rel=1e-3)


def test_reference_table_is_read_in_dbc():
    assert noise.reference_noise(np.array([1e4]))[0] == pytest.approx(2 * 10 ** (-14))


# IMPULSE SENSITIVITY
PERIOD = 1 / 7.43e9
CHARGE = 10e-15


def synthetic_kicks(h, kicks=20, drift=2e-6):
    """Zero crossings of an oscillator whose phase steps by h(phi) q at each kick, with a slow drift."""
    count = 120
    crossings = 1e-9 + PERIOD / 2 * np.arange(count)
    crossings = crossings + drift * PERIOD * (np.arange(count) / count) ** 2
    times = 1e-9 + PERIOD * (5 + 1.55 * np.arange(kicks) + 0.025)
    phases = []
    for time in times:
        rising = crossings[::2]
        phase = 2 * math.pi * (time - rising[rising < time][-1]) / PERIOD
        phases.append(phase)
        crossings[crossings > time] -= h(phase) * CHARGE * PERIOD / (2 * math.pi)
    phases = np.array(phases)
    rising = crossings[::2]
    return crossings, rising, times, phases


@pytest.mark.parametrize("sign", [1, -1])
def test_isf_from_kicks(sign):
    def h(phase):
        return sign * (2.5e12 * math.sin(phase) + 0.2e12)

    crossings, rising, times, phases = synthetic_kicks(h)
    found_phases, found = noise.phase_sensitivity(crossings, rising, times, CHARGE, 2e-12)
    order = np.argsort(phases)
    assert np.allclose(found_phases, phases[order], atol=0.01)
    assert np.allclose(found, [h(value) for value in phases[order]], rtol=0.02, atol=0.02e12)


def test_isf_needs_kicks_inside_the_run():
    crossings, rising, times, _ = synthetic_kicks(lambda phase: 1e12)
    with pytest.raises(noise.NoiseError):
        noise.phase_sensitivity(crossings[:20], rising[:10], times, CHARGE, 2e-12)
    with pytest.raises(noise.NoiseError):
        noise.phase_sensitivity(crossings, rising, times, 0.0, 2e-12)


def test_phase_noise_from_white_and_flicker():
    h = np.array([2e12, -2e12, 1e12, -1e12])
    white = np.array([1e-22] * 4)
    value = noise.dco_phase_noise([1e6], h, white, lambda offset: [0.0] * 4)[0]
    assert value == pytest.approx(np.mean(h ** 2) * 1e-22 / (2 * math.pi * 1e6) ** 2)
    flicker = noise.dco_phase_noise([1e6], h, [0.0] * 4, lambda offset: [4e-22] * 4)[0]
    assert flicker == pytest.approx((np.mean(h) * 2e-11) ** 2 / (2 * math.pi * 1e6) ** 2)
