import copy

import pytest

from omelock import plant, sequence
from omelock.model import estimate


# RESIDUAL WINDOW

def test_window_from_the_sweep_extremes():
    centre, grid = estimate.realign_window({"first_edge_min_ps": -705.9, "first_edge_max_ps": -549.9})
    assert centre == pytest.approx(-627.9e-12)
    assert grid == pytest.approx(156.0e-12)


def test_window_is_not_symmetric_about_zero():
    centre, grid = estimate.realign_window({"first_edge_min_ps": -20.0, "first_edge_max_ps": 113.3})
    assert centre == pytest.approx(46.65e-12)
    assert grid == pytest.approx(133.3e-12)


@pytest.mark.parametrize("figures", [
    {},
    {"first_edge_min_ps": -50.0},
    {"first_edge_min_ps": "garbled", "first_edge_max_ps": 50.0},
    {"first_edge_min_ps": 50.0, "first_edge_max_ps": -50.0},
    {"first_edge_min_ps": 10.0, "first_edge_max_ps": 10.0},
    {"first_edge_min_ps": float("nan"), "first_edge_max_ps": 10.0},
])
def test_window_refuses_missing_or_garbled_extremes(figures):
    with pytest.raises(ValueError):
        estimate.realign_window(figures)


# UNMEASURED REALIGNMENT

def test_parameters_without_a_residual_refuse_to_realign():
    params = copy.deepcopy(plant.Parameters.for_corner("tt"))
    params.realign_centre_s = params.realign_grid_s = None
    params.check()
    assert not params.realigned
    with pytest.raises(plant.PlantError):
        plant.Pll(params).realign(0.0)


def test_parameters_with_half_a_residual_are_refused():
    params = copy.deepcopy(plant.Parameters.for_corner("tt"))
    params.realign_grid_s = None
    with pytest.raises(plant.PlantError):
        params.check()


# COLD START AGAINST THE RESIDUAL

def worst_cold_start(params, phases=4):
    times = []
    for index in range(phases):
        result = sequence.cold_start(params, index * params.realign_grid_s / phases, seed=index + 1)
        times.append(result.settled_s)
    return times


def test_cold_start_settles_with_a_centred_residual_and_not_with_the_early_one_at_ff():
    params = copy.deepcopy(plant.Parameters.for_corner("ff"))
    params.realign_centre_s, params.realign_grid_s = 0.0, 156e-12
    assert all(time is not None and time < 5e-6 for time in worst_cold_start(params))
    # The window of the realigned edge that div30 (static-flop release) gives at ff.
    params.realign_centre_s = -628e-12
    assert all(time is None for time in worst_cold_start(params))
