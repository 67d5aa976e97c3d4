import numpy as np
import pytest

from omelock import tdc_far, waves

VDD = 1.2


def run(offsets, words, decide=None):
    """A synthetic run: FREF every 8 ns, FDIV once every other cycle, and the q levels."""
    decide = [1e-9] * len(offsets) if decide is None else decide
    time = np.arange(0.0, 16e-9 * len(offsets) + 10e-9, 5e-12)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    q = np.zeros((tdc_far.STAGES, time.size))
    for index, (offset, ones) in enumerate(zip(offsets, words)):
        for edge in (2e-9 + 16e-9 * index, 10e-9 + 16e-9 * index):
            ref[(time >= edge) & (time < edge + 4e-9)] = VDD
        edge = 2e-9 + 16e-9 * index
        div[(time >= edge + offset) & (time < edge + offset + 4e-9)] = VDD
        window = (time >= edge + decide[index]) & (time < edge + 8e-9)
        q[:ones, window] = VDD
    data = {"time": time, "v(ref)": ref, "v(div)": div}
    data.update({f"v(q{stage})": q[stage] for stage in range(tdc_far.STAGES)})
    return data


def test_right_signs_pass_with_their_reach():
    data = run([1e-9, -1e-9, 3e-9, -3e-9, 3.5e-9, -3.5e-9], [32, 0, 32, 0, 32, 0])
    found = tdc_far.events(data, VDD)
    assert [round(offset * 1e9, 2) for offset, _ in found] == [1.0, -1.0, 3.0, -3.0, 3.5, -3.5]
    assert tdc_far.judge(found) == (1, pytest.approx(3.5e-9, abs=2e-11))


def test_a_wrong_sign_inside_the_drift_fails_either_side():
    late_wrong = tdc_far.events(run([1e-9, -1e-9, 3e-9, -3e-9], [32, 0, 0, 0]), VDD)
    assert tdc_far.judge(late_wrong) == (0, pytest.approx(1e-9, abs=2e-11))
    early_wrong = tdc_far.events(run([1e-9, -1e-9, 3e-9, -3e-9], [32, 32, 32, 0]), VDD)
    assert tdc_far.judge(early_wrong)[0] == 0


def test_a_wrong_sign_beyond_the_drift_only_limits_the_reach():
    found = tdc_far.events(run([1e-9, -1e-9, 3e-9, -3e-9, 3.5e-9, -3.5e-9], [32, 0, 32, 0, 32, 32]), VDD)
    assert tdc_far.judge(found) == (1, pytest.approx(3e-9, abs=2e-11))
    assert tdc_far.judge(found, drift=3.5e-9)[0] == 0


def test_latest_decision_in_either_order():
    for slow, fast in ((0, 2), (2, 0)):
        decide = [1e-9, 1e-9, 1e-9]
        decide[slow], decide[fast] = 1.6e-9, 1.2e-9
        data = run([1e-9, -1e-9, 2e-9], [32, 0, 32], decide)
        assert tdc_far.decide_s(data, VDD) == pytest.approx(1.6e-9, abs=1e-11)


def test_no_decision_fails():
    with pytest.raises(waves.WaveError):
        tdc_far.decide_s(run([-1e-9, -2e-9], [0, 0]), VDD)


def test_missing_inputs_fail(tmp_path):
    data = run([1e-9, -1e-9], [32, 0])
    del data["v(q7)"]
    with pytest.raises(waves.WaveError):
        tdc_far.events(data, VDD)
    with pytest.raises(waves.WaveError):
        tdc_far.judge([])
    with pytest.raises(waves.WaveError):
        tdc_far.judge([(1e-9, 32), (-1e-9, 0)])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "tdc_far.txt")
