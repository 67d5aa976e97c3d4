import copy
import math

import pytest

from omelock import loopfilter as logic
from omelock import plant
from omelock import sequencer as sq
from omelock.model import lock, margin

NOMINAL = plant.CASES / "plant_nominal.json"


@pytest.fixture
def params():
    return plant.Parameters.load(NOMINAL)


def by_name(found):
    return {check.name: check for check in found}


def with_settings(**values):
    settings = sq.default_settings()
    settings.update(values)
    return settings


# TANK CHANGES
def test_capacitance_a_side_adds_half_to_the_differential_tank(params):
    changed = margin.with_tank(params, 60e-15)
    assert changed.c_max_f - params.c_max_f == pytest.approx(30e-15, rel=1e-9)
    wanted = 1 / (2 * math.pi * math.sqrt(params.inductance_h * (plant.Dco(params).capacitance_f(16, 16, 8) + 30e-15)))
    assert plant.Dco(changed).frequency_hz(16, 16, 8) == pytest.approx(wanted, rel=1e-12)
    assert params.c_max_f == plant.Parameters.load(NOMINAL).c_max_f


def test_fixed_capacitance_leaves_the_gain_at_the_lock_frequency(params):
    base = margin.measured(params)
    loaded = margin.measured(margin.with_tank(params, 60e-15))
    assert loaded["pvt"] > base["pvt"]
    assert loaded["gain"] == pytest.approx(base["gain"], rel=0.02)


def test_half_the_tracking_unit_doubles_g(params):
    base = margin.measured(params)
    finer = margin.measured(margin.with_tank(params, unit_scale=0.5))
    assert finer["gain"] / base["gain"] == pytest.approx(2.0, rel=0.03)
    assert finer["acq_units_mean"] / base["acq_units_mean"] == pytest.approx(2.0, rel=0.03)


# MEASURED FIGURES
def test_acq_units_of_a_binary_bank(params):
    figure = margin.measured(params)
    ratio = params.c_acq_f[0] / (params.c_trk_f[1] - params.c_trk_f[0])
    assert figure["acq_units_mean"] == pytest.approx(ratio, rel=0.03)
    assert figure["acq_units_min"] == pytest.approx(ratio, rel=0.03)
    assert figure["acq_units_max"] == pytest.approx(ratio, rel=0.03)


@pytest.mark.parametrize("bit, transitions", [(0, 16), (4, 1)])
def test_largest_acq_step_wherever_it_falls(params, bit, transitions):
    unit = params.c_trk_f[1]
    binary_units = params.c_acq_f[0] / unit
    params.c_acq_f[bit] += 2 * unit
    steps = margin.bank_steps_hz(params, "acq", 16, 16)
    large = [index for index, step in enumerate(steps) if step > 1.3 * min(steps)]
    assert len(large) == transitions
    figure = margin.measured(params)
    assert figure["acq_units_max"] == pytest.approx(binary_units + 2, rel=0.05)


def test_acq_loop_gain_is_the_mean_step_drift_over_the_tdc_step(params):
    figure = margin.measured(params)
    dco = plant.Dco(params)
    pvt = figure["pvt"]
    step = (dco.frequency_hz(pvt, 31, 8) - dco.frequency_hz(pvt, 0, 8)) / 31
    wanted = step / params.f_target_hz / params.f_ref_hz / params.tdc_step_s
    assert figure["acq_loop_gain"] == pytest.approx(wanted, rel=1e-9)
    assert 0.2 < wanted < 0.7


# CHECKS
def test_start_gain_outside_its_window_fails_either_side(params):
    gain = margin.measured(params)["gain"]
    for factor, ok in ((0.3, False), (1.0, True), (3.0, False)):
        settings = with_settings(start_gain=logic.gain_word(factor * gain))
        assert by_name(margin.checks(params, settings))["start_gain_ratio"].ok is ok, factor


def test_acq_units_away_from_the_mean_fails_either_side(params):
    mean = margin.measured(params)["acq_units_mean"]
    for offset, ok in ((-0.5, False), (0.0, True), (0.5, False)):
        settings = with_settings(acq_units=round((mean + offset) * (1 << sq.UNITS_FRAC)))
        assert by_name(margin.checks(params, settings))["acq_units_error"].ok is ok, offset


def test_ramp_rate_that_runs_trk_into_the_rail_fails(params):
    found = by_name(margin.checks(margin.with_tank(params, unit_scale=0.3)))
    assert not found["ramp_headroom_units"].ok
    assert found["ramp_headroom_units"].value < 0


def test_wide_gear_kick_scales_with_g(params):
    base = by_name(margin.checks(params))["wide_step_units"]
    finer = by_name(margin.checks(margin.with_tank(params, unit_scale=0.25)))["wide_step_units"]
    assert base.value == pytest.approx(3 * 0.14 * margin.measured(params)["gain"], rel=1e-3)
    assert finer.value == pytest.approx(4 * base.value, rel=0.03)
    assert base.ok and not finer.ok


def test_gain_range_must_enclose_g_by_its_margin(params):
    gain = margin.measured(params)["gain"]
    settings = with_settings(gain_max=logic.gain_word(1.5 * gain), gain_min=logic.gain_word(0.8 * gain))
    found = by_name(margin.checks(params, settings))
    assert not found["gain_max_ratio"].ok and not found["gain_min_ratio"].ok


def test_garbled_inputs_fail(params):
    with pytest.raises(margin.MarginError):
        margin.with_tank(params, float("nan"))
    with pytest.raises(margin.MarginError):
        margin.with_tank(params, unit_scale=0.0)
    settings = sq.default_settings()
    del settings["acq_units"]
    with pytest.raises(margin.MarginError):
        margin.checks(params, settings)
    with pytest.raises(plant.PlantError):
        margin.with_tank(params, -2 * params.c_max_f)
    with pytest.raises(margin.MarginError):
        margin.bank_steps_hz(params, "trk", 16, 16)
    flat = copy.deepcopy(params)
    flat.c_trk_f = [0.0] * len(params.c_trk_f)
    with pytest.raises(margin.MarginError):
        margin.measured(flat)


# DESIGN VALUES AT THE EXTRACTED GAIN
CHECKS = [check.name for check in margin.checks(plant.Parameters.load(NOMINAL))]
SPREAD = "the mean ACQ step at the lock codes runs from 4.69 units at ff to 5.36 at ss, more than 0.5 units apart"
WIDE = "ALPHA_WIDE is the loop filter's, and three TDC steps in the wide gear ask {} units at G = {}"
MISSES = {
    ("tt", "wide_step_units"): WIDE.format(6.29, 14.98),
    ("ss", "acq_units_error"): SPREAD,
    ("ff", "acq_units_error"): SPREAD,
    ("ss", "ramp_headroom_units"): ("G at ss is 20.84, so 0.14 G and half the largest ACQ step of 6.53 units leave "
                                    "0.19 units less than RAIL_MARGIN"),
    ("ss", "wide_step_units"): WIDE.format(8.75, 20.84),
}


def extracted(corner):
    """The model bench's fit of the corner with the merged extracted DCO (make model)."""
    return plant.Parameters.for_corner(corner)


@pytest.mark.parametrize("corner, name", [
    pytest.param(corner, name, marks=[pytest.mark.xfail(strict=False, reason=f"listed miss: {MISSES[corner, name]}")]
                 if (corner, name) in MISSES else [])
    for corner in ("tt", "ss", "ff") for name in CHECKS])
def test_design_value_holds_at_the_extracted_gain(corner, name):
    check = by_name(margin.checks(extracted(corner)))[name]
    assert check.ok, f"{name} = {check.value:.3g}, window {check.low:g} to {check.high:g}"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("per_side_f", [0.0, 60e-15])
def test_sequences_hold_at_the_extracted_gain(corner, per_side_f):
    params = margin.with_tank(extracted(corner), per_side_f)
    figures = margin.sequence_figures(params)
    assert figures["cal_fail"] == 0
    assert figures["cold_start_us"] < 5 and figures["relock_us"] < 1
    central = margin.measured(params)["gain_central"]
    assert abs(figures["normalised_gain"] / central - 1) < 0.1


# DESIGN VALUES
def test_design_values_centre_on_the_corners(params):
    slow = margin.with_tank(params, unit_scale=0.5)
    values = margin.design_values([params, slow])
    gains = [margin.measured(item)["gain"] for item in (params, slow)]
    assert values["gain"] == pytest.approx(math.sqrt(gains[0] * gains[1]), abs=1 / 256)
    assert values["start_gain"] == pytest.approx(math.sqrt(1.4 * gains[0] * gains[1]), abs=1 / 256)
    assert values == margin.design_values([slow, params])
    means = sorted(margin.measured(item)["acq_units_mean"] for item in (params, slow))
    assert values["acq_units"] == pytest.approx(sum(means) / 2, abs=1 / 256)
    largest = margin.measured(slow)["acq_units_max"]
    assert values["drift_units"] == math.ceil(largest / 2 + 1)
    with pytest.raises(margin.MarginError):
        margin.design_values([])


def test_recentred_stand_in_is_labelled_and_loads(params, tmp_path):
    stand_in = margin.recentred(params, -20e-15, "a test tank")
    assert stand_in.c_max_f == pytest.approx(params.c_max_f - 10e-15, rel=1e-9)
    assert "stand-in" in stand_in.source and "a test tank" in stand_in.source
    target = tmp_path / "stand_in.json"
    source = tmp_path / "source.json"
    params.save(source)
    assert margin.recentre_main(["-20", "a test tank", f"{source}={target}"]) == 0
    assert plant.Parameters.load(target).c_max_f == pytest.approx(stand_in.c_max_f, rel=1e-9)
    with pytest.raises(margin.MarginError):
        margin.recentre_main(["-20", "a test tank", str(source)])
    with pytest.raises(plant.PlantError):
        margin.recentre_main(["-20", "a test tank", f"{tmp_path / 'missing.json'}={target}"])
