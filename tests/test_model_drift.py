import dataclasses
import types

import numpy as np
import pytest

from omelock import loopfilter as lf
from omelock import plant, sequence
from omelock import sequencer as sq
from omelock.model import blocks, drift, estimate

NOMINAL = plant.CASES / "plant_nominal.json"


@pytest.fixture
def params():
    return plant.Parameters.load(NOMINAL)


def runs_mhz(**changes):
    runs = dict(drift.RUNS_MHZ)
    runs.update(changes)
    return {point: value * 1e6 for point, value in runs.items()}


# PROFILE
def test_profile_gives_back_each_run():
    profile = drift.measured_profile()
    base = drift.RUNS_MHZ[drift.NOMINAL]
    for (temp, vdd), mhz in drift.RUNS_MHZ.items():
        assert profile.relative(temp, vdd) == pytest.approx(mhz / base - 1, abs=1e-12)


def test_profile_adds_temperature_and_supply():
    profile = drift.Profile((-40.0, 25.0, 125.0), (2e-3, 0.0, -4e-3), (1.14, 1.2, 1.26), (1e-3, 0.0, -1e-3))
    assert profile.relative(125.0, 1.26) == pytest.approx(-5e-3)
    assert profile.relative(75.0, 1.2) == pytest.approx(-2e-3)
    assert profile.relative(25.0, 1.17) == pytest.approx(0.5e-3)


def test_ends_follow_the_signs_of_the_slopes():
    falling = drift.Profile((-40.0, 125.0), (1e-3, -1e-3), (1.14, 1.26), (1e-4, -1e-4))
    assert falling.ends() == ((125.0, 1.26), (-40.0, 1.14))
    rising = drift.Profile((-40.0, 125.0), (-1e-3, 1e-3), (1.14, 1.26), (1e-4, -1e-4))
    assert rising.ends() == ((-40.0, 1.26), (125.0, 1.14))


def test_the_measured_ends_are_hot_with_high_supply_and_cold_with_low():
    slow, fast = drift.measured_profile().ends()
    assert slow == (125.0, 1.26) and fast == (-40.0, 1.14)


def test_profile_needs_a_run_off_nominal_on_each_axis():
    runs = runs_mhz()
    del runs[(25.0, 1.14)], runs[(25.0, 1.26)]
    with pytest.raises(drift.DriftError, match="supply"):
        drift.from_runs(runs)
    with pytest.raises(drift.DriftError, match="nominal"):
        drift.from_runs({point: value for point, value in runs_mhz().items() if point != drift.NOMINAL})


def test_profile_refuses_a_garbled_run():
    with pytest.raises(drift.DriftError):
        drift.from_runs(runs_mhz(**{}) | {(-40.0, 1.2): float("nan")})
    with pytest.raises(drift.DriftError):
        drift.from_runs(runs_mhz() | {drift.NOMINAL: 0.0})


# PATH
def test_path_visits_both_ends_and_returns():
    profile = drift.measured_profile()
    points = drift.path(profile, (25.0, 1.2), cycles=1000)
    slow, fast = profile.ends()
    assert slow in points and fast in points
    assert points[-1] == pytest.approx((25.0, 1.2))
    assert len(points) == pytest.approx(1000, abs=3)
    assert points.index(slow) < points.index(fast)


def test_path_legs_share_the_cycles_by_their_drift():
    profile = drift.Profile((-40.0, 125.0), (1e-3, -1e-3), (1.14, 1.26), (0.0, 0.0))
    points = drift.path(profile, (125.0, 1.2), cycles=900)
    # From the slow end the path crosses the whole range and comes back: equal shares.
    assert points.index((-40.0, 1.14)) == pytest.approx(450, abs=2)
    points = drift.path(profile, (25.0, 1.2), cycles=900)
    # From inside the range the first leg is 100 C of the 330 C travelled.
    assert points.index((125.0, 1.14)) == pytest.approx(900 * 100 / 330, abs=2)


def test_a_flat_profile_has_no_path():
    flat = drift.Profile((-40.0, 125.0), (0.0, 0.0), (1.14, 1.26), (0.0, 0.0))
    with pytest.raises(drift.DriftError):
        drift.path(flat, (25.0, 1.2))


# RUNS AROUND THE PLANT
def test_lock_holds_through_a_drift_of_a_few_acq_steps(params):
    small = drift.Profile((-40.0, 125.0), (1e-3, -1e-3), (1.14, 1.26), (0.0, 0.0))
    found = drift.run(params, small, (25.0, 1.2), cycles=6000, hold=200)
    assert found.held and found.reason == ""
    assert found.span_hz == pytest.approx(2e-3 * params.f_target_hz, rel=1e-6)
    assert found.acq_steps >= 2
    assert found.error_max_s < 40e-12


def test_lock_is_lost_when_the_drift_outruns_the_acq_bank(params):
    large = drift.Profile((-40.0, 125.0), (5e-2, -5e-2), (1.14, 1.26), (0.0, 0.0))
    found = drift.run(params, large, (25.0, 1.2), cycles=6000, hold=200)
    assert not found.held and found.failed_at is not None


def test_a_cold_start_without_lock_fails_the_case_and_prints_no_error(params, monkeypatch):
    unlocked = types.SimpleNamespace(lock=False, state=sq.TRACK)
    monkeypatch.setattr(drift.sequence, "locked_loop",
                        lambda *args: (types.SimpleNamespace(codes=(16, 12, 8)), unlocked))
    found = drift.run(params, drift.measured_profile(), (25.0, 1.2))
    assert not found.held and found.failed_at == (25.0, 1.2)
    assert found.acq_range == (12, 12)
    figures, _ = estimate.drift_figures(params, (25.0, 1.2))
    assert figures["drift_lock_held"] == 0
    assert "drift_error_max_ps" not in figures


# PVT STEP IN LOCK
# The step from an ACQ rail into the next PVT band moves the DCO by far more or far less than the
# one mean ACQ step (ACQ_UNITS) credited to I.
PVT_STEPS = [("ss", 15, 31), ("ff", 24, 0)]


def pvt_step(corner, pvt, acq, cycles=400):
    """Lock for 200 updates, then codes at an ACQ rail with G I at 5.8 units toward the next band, the plant's offset set
    to keep the frequency, and a drift of 2 kHz a cycle that asks for the step."""
    params = plant.Parameters.for_corner(corner)
    loop, controller = sequence.locked_loop(params, 0.0, 1)
    assert controller.lock and controller.state == sq.TRACK
    for _ in range(200):
        loop.step()
    toward = 1 if acq == sq.ACQ_TOP else -1
    dco = plant.Dco(params)
    before = dco.frequency_hz(*loop.codes) + loop.pll.frequency_offset_hz
    controller.pvt, controller.acq = pvt, acq
    controller.integ = toward * round(5.8 * (1 << lf.PRODUCT_FRAC)) // controller.gain
    controller.trk_code, controller.residue = lf.steer(controller.gain, controller.integ, 0)
    controller.settings = dict(controller.settings, stored_pvt=pvt, stored_acq=acq)
    loop.codes = (pvt, acq, controller.trk_code)
    loop.pll.frequency_offset_hz = before - dco.frequency_hz(*loop.codes)
    trace = []
    for _ in range(cycles):
        loop.pll.frequency_offset_hz -= toward * 2e3
        out = loop.step()
        trace.append((controller.state, controller.lock, out.pvt, out.acq, out.trk_code,
                      controller.gain * controller.integ / (1 << lf.PRODUCT_FRAC)))
    return trace, controller


RAILED_MISSES = {}


@pytest.mark.parametrize("corner, pvt, acq", [
    pytest.param(*case, marks=pytest.mark.xfail(strict=False, reason=RAILED_MISSES[case[0]]))
    if case[0] in RAILED_MISSES else case for case in PVT_STEPS])
def test_trk_railed_by_a_pvt_step_asks_for_the_acq_step_and_lock_holds(corner, pvt, acq):
    trace, controller = pvt_step(corner, pvt, acq)
    assert {row[0] for row in trace} == {sq.TRACK} and all(row[1] for row in trace)
    toward = 1 if acq == sq.ACQ_TOP else -1
    step = next(index for index, row in enumerate(trace) if row[2] != pvt)
    assert trace[step][2:4] == (pvt + toward, sq.ACQ_MID if toward > 0 else sq.ACQ_MID - 1)

    # G I stays far inside the drift limit while TRK sits on the rail.
    railed = next(index for index in range(step, len(trace)) if trace[index][4] in (0, lf.TRK_UNITS))
    moved = next(index for index in range(step, len(trace)) if trace[index][3] != trace[step][3])
    assert moved - railed == sq.TRACK_RAIL_CYCLES
    assert abs(trace[moved - 1][5]) < 2.0
    assert trace[moved][3] - trace[step][3] == (-1 if trace[railed][4] == 0 else 1)
    assert (controller.settings["stored_pvt"], controller.settings["stored_acq"]) == (controller.pvt, controller.acq)


@pytest.mark.parametrize("corner, pvt, acq", PVT_STEPS)
def test_without_the_rail_request_the_same_step_loses_lock(monkeypatch, corner, pvt, acq):
    # Deliberate test bug: a rail count that is never reached, as in the sequencer before the rail request.
    monkeypatch.setattr(sq, "TRACK_RAIL_CYCLES", 1 << 20)
    trace, _ = pvt_step(corner, pvt, acq)
    assert sq.RESTART in {row[0] for row in trace}


# BIAS START-UP MEASURE
def bias_wave(delay, tau=10e-9, final=100e-6, release=20e-9, vdd=1.2):
    time = np.linspace(0, 420e-9, 4201)
    pd = np.where(time < release, vdd, 0.0)
    current = np.where(time < release + delay, 0.0, final * (1 - np.exp(-(time - release - delay) / tau)))
    return time, pd, current


def test_bias_startup_reads_a_known_rise():
    time, pd, current = bias_wave(30e-9)
    expected = 30e-9 + 10e-9 * np.log(10)
    assert blocks.bias_startup_time(time, pd, current, 1.2) == pytest.approx(expected, abs=0.3e-9)


def test_bias_startup_counts_from_the_release_not_from_zero():
    early = blocks.bias_startup_time(*bias_wave(30e-9, release=20e-9), 1.2)
    late = blocks.bias_startup_time(*bias_wave(30e-9, release=60e-9), 1.2)
    assert late == pytest.approx(early, abs=0.3e-9)


def test_bias_startup_takes_the_last_rise_through_the_level():
    time, pd, current = bias_wave(30e-9)
    dip = (time > 150e-9) & (time < 170e-9)
    current = np.where(dip, 50e-6, current)
    assert blocks.bias_startup_time(time, pd, current, 1.2) == pytest.approx(170e-9 - 20e-9, abs=0.3e-9)


def test_bias_startup_fails_without_a_release_or_a_current():
    time, pd, current = bias_wave(30e-9)
    with pytest.raises(blocks.BlockError):
        blocks.bias_startup_time(time, np.full_like(pd, 1.2), current, 1.2)
    with pytest.raises(blocks.BlockError):
        blocks.bias_startup_time(time, pd, np.zeros_like(current), 1.2)
    with pytest.raises(blocks.BlockError):
        blocks.bias_startup_time(*bias_wave(30e-9, tau=200e-9), 1.2)


# BIAS START-UP IN THE PLANT
def test_relock_waits_for_the_bias(params):
    slow = dataclasses.replace(params, bias_startup_s=100e-9)
    pll = plant.Pll(slow)
    pll.power_down()
    pll.power_up()
    waits = 0
    while not pll.running:
        pll.cycle(16, 16, 8)
        waits += 1
    assert waits == 13
    quick = plant.Pll(params)
    quick.power_down()
    quick.power_up()
    assert quick.running


def test_negative_bias_startup_is_refused(params):
    with pytest.raises(plant.PlantError):
        dataclasses.replace(params, bias_startup_s=-1e-9).check("test")
