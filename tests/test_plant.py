import json
import math

import pytest

from omelock import plant

NOMINAL = plant.CASES / "plant_nominal.json"


@pytest.fixture
def params():
    return plant.Parameters.load(NOMINAL)


def codes_near(params, target):
    """PVT, ACQ and a fractional TRK that put the DCO on target, found by a plain search."""
    dco = plant.Dco(params)
    best = min(((pvt, acq) for pvt in range(32) for acq in range(32)),
               key=lambda codes: abs(dco.frequency_hz(*codes, 8) - target))
    low, high = 0.0, 16.0
    for _ in range(60):
        middle = (low + high) / 2
        if dco.frequency_hz(*best, middle) < target:
            low = middle
        else:
            high = middle
    return (*best, low)


# PARAMETER FILES
def test_nominal_file_is_hand_written(params):
    assert params.source.startswith("hand")
    assert params.f_ref_hz == 125e6 and params.divide == 60 and params.corner == "tt"


def test_round_trip(params, tmp_path):
    path = tmp_path / "copy.json"
    params.save(path)
    assert json.loads(path.read_text())["written_by"] == params.source
    assert plant.Parameters.load(path) == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(plant.PlantError, match="no such"):
        plant.Parameters.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text(NOMINAL.read_text()[:200])
    with pytest.raises(plant.PlantError):
        plant.Parameters.load(path)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("inductance_h"),
    lambda data: data.pop("written_by"),
    lambda data: data.update(c_pvt_f=data["c_pvt_f"][:4]),
    lambda data: data.update(tdc_thresholds_s=data["tdc_thresholds_s"][::-1]),
    lambda data: data.update(bank_tau_s=-1e-9),
    lambda data: data.update(divide=60.5),
    lambda data: data.update(c_trk_f=[0.0] * 17),
    lambda data: data.update(spare=1),
    lambda data: data.update(dco_walk_s=float("nan")),
])
def test_bad_parameters_fail(change):
    data = json.loads(NOMINAL.read_text())
    change(data)
    with pytest.raises(plant.PlantError):
        plant.Parameters.from_dict(data)


# DCO
def test_design_steps(params):
    dco = plant.Dco(params)
    middle = dco.frequency_hz(16, 16, 8)
    assert dco.frequency_hz(17, 16, 8) - middle == pytest.approx(42e6, rel=0.05)
    assert dco.frequency_hz(16, 17, 8) - middle == pytest.approx(3e6, rel=0.05)
    assert dco.frequency_hz(16, 16, 9) - middle == pytest.approx(0.85e6, rel=0.02)
    assert dco.frequency_hz(0, 0, 0) < 7.32e9 < 7.68e9 < dco.frequency_hz(31, 31, 16)


def test_frequency_is_one_over_two_pi_root_lc(params):
    dco = plant.Dco(params)
    expected = 1 / (2 * math.pi * math.sqrt(params.inductance_h * params.c_max_f))
    assert dco.frequency_hz(0, 0, 0) == pytest.approx(expected, rel=1e-12)


def test_higher_codes_are_faster(params):
    dco = plant.Dco(params)
    frequencies = [dco.frequency_hz(pvt, 16, 8) for pvt in range(32)]
    assert all(later > earlier for earlier, later in zip(frequencies, frequencies[1:]))


@pytest.mark.parametrize("codes", [(32, 0, 0), (0, -1, 0), (0, 0, 17), (1.5, 0, 0)])
def test_bad_codes_fail(params, codes):
    with pytest.raises(plant.PlantError):
        plant.Dco(params).frequency_hz(*codes)


# TDC
def test_word_sign_and_zero(params):
    tdc = plant.Tdc(params)
    step = params.tdc_step_s
    assert step == pytest.approx(7.1e-12)
    assert tdc.ones(params.tdc_offset_s - 0.1 * step) == 16
    assert tdc.ones(params.tdc_offset_s + 0.1 * step) == 17
    assert tdc.word(params.tdc_offset_s + 0.1 * step) == (1 << 17) - 1
    assert tdc.ones(3.5 * step) == 20
    assert tdc.ones(-3.5 * step) == 13
    assert tdc.word(1e-9) == (1 << 32) - 1 and tdc.word(-1e-9) == 0


def test_tdc_noise_is_seeded(params):
    first, again = plant.Tdc(params, seed=3), plant.Tdc(params, seed=3)
    reads = [first.ones(params.tdc_offset_s) for _ in range(40)]
    assert reads == [again.ones(params.tdc_offset_s) for _ in range(40)]
    assert set(reads) == {16, 17}


def test_nan_error_fails(params):
    with pytest.raises(plant.PlantError):
        plant.Tdc(params).word(float("nan"))


# PLL
def quiet(params):
    params.dco_walk_s = params.ref_jitter_s = params.tdc_noise_s = 0.0
    return params


def test_error_holds_on_target(params):
    codes = codes_near(params, params.f_target_hz)
    pll = plant.Pll(quiet(params), pvt=codes[0], acq=codes[1], trk=codes[2])
    pll.error_s = 10e-12
    for _ in range(20):
        pll.cycle(*codes)
    assert pll.error_s == pytest.approx(10e-12, abs=1e-16)


def test_fast_dco_pulls_fdiv_early(params):
    quiet(params)
    codes = codes_near(params, params.f_target_hz)
    pll = plant.Pll(params, pvt=codes[0], acq=codes[1], trk=codes[2])
    dco = plant.Dco(params)
    faster = dco.frequency_hz(codes[0], codes[1], codes[2] + 2)
    pll.code_hz = faster
    error = pll.cycle(codes[0], codes[1], codes[2] + 2)
    expected = params.divide / faster - 1 / params.f_ref_hz
    assert expected < 0
    assert error == pytest.approx(expected, rel=1e-6)


def test_bank_settling_lags_a_step(params):
    quiet(params)
    codes = codes_near(params, params.f_target_hz)
    settled = plant.Pll(params, pvt=codes[0], acq=codes[1], trk=codes[2])
    settled.code_hz = plant.Dco(params).frequency_hz(codes[0], codes[1] + 1, codes[2])
    slow = plant.Pll(params, pvt=codes[0], acq=codes[1], trk=codes[2])
    early_settled = settled.cycle(codes[0], codes[1] + 1, codes[2])
    early_slow = slow.cycle(codes[0], codes[1] + 1, codes[2])
    step = plant.Dco(params).frequency_hz(codes[0], codes[1] + 1, codes[2]) - params.f_target_hz
    lag = step * params.bank_tau_s / params.f_target_hz
    assert early_slow - early_settled == pytest.approx(lag, rel=0.02)


def test_error_wraps_to_nearest_fref_edge(params):
    pll = plant.Pll(quiet(params))
    pll.error_s = 3.9e-9
    pll.cycle(0, 0, 0)
    assert -4e-9 <= pll.error_s < 4e-9


def test_realign_residual_spans_one_grid(params):
    pll = plant.Pll(quiet(params))
    grid = params.realign_grid_s
    residuals = [pll.realign_residual(phase * grid / 50) for phase in range(50)]
    assert max(residuals) == pytest.approx(grid / 2)
    assert min(residuals) == pytest.approx(-grid / 2 + grid / 50)
    assert pll.realign(grid / 4) == pytest.approx(grid / 4)


def test_power_down_reads_late_and_power_up_restarts(params):
    pll = plant.Pll(params, seed=4)
    pll.power_down()
    assert plant.Tdc(params).ones(pll.cycle(16, 16, 8)) == 32
    pll.power_up()
    assert abs(pll.error_s) <= 0.5 / params.f_ref_hz
    pll.realign(0.0)
    assert pll.error_s == pytest.approx(params.realign_grid_s / 2)


def test_walk_is_seeded(params):
    traces = []
    for seed in (7, 7, 8):
        pll = plant.Pll(params, seed=seed)
        traces.append([pll.cycle(16, 16, 8) for _ in range(5)])
    assert traces[0] == traces[1] != traces[2]


def test_tracking_bank_settles_on_its_own(params):
    quiet(params)
    params.trk_tau_s, params.trk_ratio = 1e-12, 0.0
    codes = codes_near(params, params.f_target_hz)
    pvt, acq, trk = codes[0], codes[1], round(codes[2])
    dco = plant.Dco(params)

    step = plant.Pll(params, pvt=pvt, acq=acq, trk=trk)
    error = step.cycle(pvt, acq, trk + 2)
    expected = params.divide / dco.frequency_hz(pvt, acq, trk + 2) - params.divide / dco.frequency_hz(pvt, acq, trk)
    assert error == pytest.approx(expected, rel=1e-4)

    bank = plant.Pll(params, pvt=pvt, acq=acq, trk=trk)
    lagging = bank.cycle(pvt, acq + 1, trk)
    settled = params.divide / dco.frequency_hz(pvt, acq + 1, trk) - params.divide / dco.frequency_hz(pvt, acq, trk)
    lag = (dco.frequency_hz(pvt, acq + 1, trk) - dco.frequency_hz(pvt, acq, trk)) * params.bank_tau_s / params.f_target_hz
    assert lagging - settled == pytest.approx(lag, rel=0.05)


def test_bank_ratio_scales_the_lag(params):
    quiet(params)
    codes = codes_near(params, params.f_target_hz)
    pvt, acq, trk = codes[0], codes[1], round(codes[2])
    errors = []
    for ratio in (1.0, -2.0):
        params.bank_ratio = ratio
        pll = plant.Pll(params, pvt=pvt, acq=acq, trk=trk)
        errors.append(pll.cycle(pvt, acq + 1, trk))
    baseline = params.divide / plant.Dco(params).frequency_hz(pvt, acq + 1, trk) - params.divide / plant.Dco(params).frequency_hz(pvt, acq, trk)
    assert errors[1] - baseline == pytest.approx(-2.0 * (errors[0] - baseline), rel=0.02)
