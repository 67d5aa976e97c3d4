import math

import numpy as np
import pytest

from omelock.model import response

ALPHA = 0.07
RHO = 1.0e-3
F_REF = 125e6


def simulated_gain(frequency, alpha, rho, loop_gain=1.0, cycles=6000):
    """|H| of the difference equations of the loop: TRK set from the word of cycle k moves edge k + 2."""
    reference = np.sin(2 * math.pi * frequency / F_REF * np.arange(cycles))
    edge = np.zeros(cycles + 1)
    integ, steer = 0.0, 0.0
    for k in range(cycles):
        error = edge[k] - reference[k]
        edge[k + 1] = edge[k] - loop_gain * steer
        steer = alpha * error + integ
        integ += rho * error
    tail = slice(cycles // 2, cycles)
    carrier = np.exp(-2j * math.pi * frequency / F_REF * np.arange(cycles))[tail]
    return abs(np.sum(edge[:-1][tail] * carrier)) / abs(np.sum(reference[tail] * carrier))


@pytest.mark.parametrize("frequency", [0.3e6, 1.5e6, 2.5e6, 8e6])
def test_z_response_matches_the_difference_equations(frequency):
    expected = simulated_gain(frequency, ALPHA, RHO)
    assert abs(response.discrete_response(frequency, ALPHA, RHO, F_REF)) == pytest.approx(expected, rel=0.01)


def test_z_response_tends_to_the_closed_form_at_low_frequency():
    frequency = np.array([1e4, 1e5, 3e5])
    discrete = response.discrete_response(frequency, ALPHA, RHO, F_REF)
    continuous = response.continuous_response(frequency, ALPHA, RHO, F_REF)
    assert np.allclose(np.abs(discrete), np.abs(continuous), rtol=0.01)


def test_closed_form_natural_frequency_and_damping():
    omega = math.sqrt(RHO) * F_REF
    zeta = ALPHA / (2 * math.sqrt(RHO))
    value = response.continuous_response(omega / (2 * math.pi), ALPHA, RHO, F_REF)
    assert abs(value) == pytest.approx(math.sqrt(1 + 4 * zeta ** 2) / (2 * zeta), rel=1e-9)


def test_design_point_with_one_cycle_of_latency():
    bandwidth, peaking = response.linear_figures(ALPHA, RHO, F_REF)
    assert bandwidth == pytest.approx(1.86e6, rel=0.01)
    assert peaking == pytest.approx(1.16, abs=0.02)


def test_more_gain_widens_the_loop():
    low, _ = response.linear_figures(ALPHA, RHO, F_REF, 0.8)
    high, _ = response.linear_figures(ALPHA, RHO, F_REF, 1.34)
    assert low == pytest.approx(1.5e6, rel=0.02) and high == pytest.approx(2.5e6, rel=0.02)


def test_bandwidth_of_a_first_order_low_pass():
    frequency = np.logspace(4, 8, 400)
    magnitude = 1 / np.abs(1 + 1j * frequency / 3e6)
    assert response.bandwidth(frequency, magnitude) == pytest.approx(3e6, rel=0.01)


def test_bandwidth_needs_a_fall_through_minus_three_db():
    with pytest.raises(ValueError):
        response.bandwidth([1e6, 2e6, 3e6], [1.0, 0.9, 0.8])
    with pytest.raises(ValueError):
        response.bandwidth([1e6, 2e6, 3e6], [0.5, 0.4, 0.3])


def test_peaking():
    assert response.peaking_db([0.5, 2.0, 1.0]) == pytest.approx(6.0206, abs=1e-3)
    assert response.peaking_db([1.0, 2.0, 0.5]) == pytest.approx(6.0206, abs=1e-3)
    assert response.peaking_db([0.9, 0.5]) == 0.0
