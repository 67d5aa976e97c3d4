import math

import numpy as np
import pytest

from omelock import loopfilter as logic
from omelock import plant, sequence
from omelock import sequencer as sq
from omelock.model import lock, spur

NOMINAL = plant.CASES / "plant_nominal.json"


@pytest.fixture
def params():
    return plant.Parameters.load(NOMINAL)


def shifted(params, offset):
    params.tdc_thresholds_s = [value + offset for value in params.tdc_thresholds_s]
    return params


def settled_error(params, seed, lag=24e-12, cycles=160):
    """The settling run's start in the model: wide gear with the automatic shift, lag at the first edge."""
    pvt, acq = lock.lock_codes(params)
    loop = lock.LockedLoop(params, 0.0, seed=seed, pvt=pvt, acq=acq)
    loop.logic.mode, loop.logic.auto_gear, loop.logic.integ = logic.MODE_WIDE, True, 0
    loop.pll.error_s = lag
    trace = loop.run(np.zeros(cycles))
    return float(np.mean(trace.error_s[-12:]))


def test_normalised_gain(params):
    pvt, acq = lock.lock_codes(params)
    unit = lock.tracking_unit_hz(params, pvt, acq)
    drift = unit / params.f_target_hz / params.f_ref_hz
    assert lock.normalised_gain(params, pvt, acq) == pytest.approx(params.tdc_step_s / drift, abs=1 / 256)


def test_lock_codes_sit_near_the_target(params):
    pvt, acq = lock.lock_codes(params)
    dco = plant.Dco(params)
    assert abs(dco.frequency_hz(pvt, acq, 8) - params.f_target_hz) < 2e6


@pytest.mark.parametrize("offset", [0.0, -15e-12, 12e-12])
def test_settled_error_follows_the_tdc_offset(params, offset):
    """The loop holds the FDIV edge at the TDC's zero, so a settled pin error is the TDC offset as driven."""
    shifted(params, offset)
    errors = [settled_error(params, seed) for seed in range(3)]
    assert np.all(np.abs(np.array(errors) - params.tdc_offset_s) < params.tdc_step_s)


def test_tone_amplitude_and_sideband():
    index = np.arange(4096)
    frequency, amplitude = spur.tone_amplitudes(2e-12 * np.cos(2 * math.pi * 256 / 4096 * index))
    assert frequency[np.argmax(amplitude)] == pytest.approx(256 / 4096)
    assert amplitude.max() == pytest.approx(2e-12, rel=1e-3)
    assert spur.sideband_dbc(2e-12, 3.75e9) == pytest.approx(20 * math.log10(math.pi * 3.75e9 * 2e-12))
    with pytest.raises(ValueError):
        spur.tone_amplitudes([1.0, 2.0])


def test_half_rate_tone_reads_its_own_amplitude():
    index = np.arange(4096)
    tones = 2e-12 * np.cos(math.pi * index) + 1e-12 * np.cos(2 * math.pi * 1024 / 4096 * index)
    frequency, amplitude = spur.tone_amplitudes(tones)
    assert frequency[-1] == pytest.approx(0.5)
    assert amplitude[-1] == pytest.approx(2e-12, rel=1e-3)
    assert amplitude[1024] == pytest.approx(1e-12, rel=1e-3)


class Run:
    def __init__(self, settled_s):
        self.settled_s = settled_s


@pytest.mark.parametrize("times", [[1e-6, 3e-6, 2e-6, 0.5e-6], [3e-6, 1e-6, 0.5e-6, 2e-6]])
def test_slowest_start_is_taken(params, times):
    from omelock.model import estimate
    queue = iter(times)
    time, result = estimate.slowest(lambda params, start_phase_s, seed: Run(next(queue)), params)
    assert time == 3e-6 and result.settled_s == 3e-6


def test_a_start_that_never_settles_is_the_slowest(params):
    from omelock.model import estimate
    queue = iter([1e-6, None, 2e-6, 0.5e-6])
    time, result = estimate.slowest(lambda params, start_phase_s, seed: Run(next(queue)), params)
    assert time == math.inf and result.settled_s is None


def test_settled_error_of_the_loop_benchs_settling_run():
    """The settling run at tt held the pin error where the TDC, as that run drives it, has its zero.

    The run was made on the DCO's schematic, so the model takes the parameters fitted to it.
    """
    import json
    case = json.loads((plant.CASES / "settle_tt.json").read_text())
    params = plant.Parameters.for_corner(f"{case['corner']}_schematic")
    shifted(params, case["settle_tdc_offset_ps"] * 1e-12 - params.tdc_offset_s)
    for seed in range(3):
        pvt, acq = lock.lock_codes(params)
        loop = lock.LockedLoop(params, 0.0, seed=seed, pvt=pvt, acq=acq)
        loop.logic.mode, loop.logic.auto_gear, loop.logic.integ = logic.MODE_WIDE, True, 0
        loop.pll.error_s = case["lag_steps"] * params.tdc_step_s
        trace = loop.run(np.zeros(case["cycles"]))
        assert np.mean(trace.error_s[-32:]) * 1e12 == pytest.approx(case["settle_error_mean_ps"], abs=1.5)


def recorded_dither(monkeypatch):
    codes = []
    word = plant.Tdc.word

    def recording(self, error_s, dither=plant.DITHER_IDLE):
        codes.append(dither)
        return word(self, error_s, dither)

    monkeypatch.setattr(plant.Tdc, "word", recording)
    return codes


def test_cold_start_and_relock_drive_the_dither_in_the_narrow_gear(monkeypatch):
    """The word of cycle n is taken at the code the falling edge of cycle n - 1 set."""
    params = plant.Parameters.for_corner("tt")
    assert plant.dither_delays(params) is not None
    for run in (sequence.cold_start, sequence.relock):
        codes = recorded_dither(monkeypatch)
        result = run(params, seed=1)
        states = result.state
        assert len(codes) == len(states)
        tracking = [codes[n] for n in range(1, len(states)) if states[n - 1] == sq.TRACK]
        searching = [codes[n] for n in range(1, len(states)) if states[n - 1] in (sq.START, sq.BAND, sq.ACQUIRE,
                                                                                   sq.RESTART)]
        assert set(tracking) == set(range(plant.DITHER_CODES))
        assert searching and set(searching) == {plant.DITHER_IDLE}
