import numpy as np
import pytest

from omelock import loop


def linear_dco(pvt, acq, trk):
    return 6.9e9 + pvt * 42e6 + acq * 3e6 + trk * 0.5e6


def test_search_lands_within_half_an_acquisition_step():
    pvt, acq, table = loop.search_codes(linear_dco)
    assert abs(linear_dco(pvt, acq, 8) - 7.5e9) <= 1.5e6
    assert len(table) <= 14


def test_search_with_a_target_beyond_the_bank():
    pvt, acq, _ = loop.search_codes(linear_dco, target=9e9)
    assert (pvt, acq) == (31, 31)


def test_tracking_fit_recovers_gain():
    counts = [0, 8, 16]
    zero, first, second = loop.fit_tracking(counts, [7.4e9 + 0.5e6 * c + 1e3 * c * c for c in counts])
    assert first == pytest.approx(0.5e6, rel=1e-6)
    assert second == pytest.approx(1e3, rel=1e-6)
    with pytest.raises(loop.LoopError):
        loop.fit_tracking([0, 8, 16], [7.4e9, 7.39e9, 7.38e9])
    with pytest.raises(loop.LoopError):
        loop.fit_tracking([8, 8, 8], [7.4e9] * 3)


def test_pairing_gives_late_as_positive():
    reference = np.arange(5) * 8e-9
    assert loop.pair_edges(reference, reference + 20e-12) == pytest.approx([20e-12] * 5)
    assert loop.pair_edges(reference, reference - 30e-12) == pytest.approx([-30e-12] * 5)
    with pytest.raises(loop.LoopError):
        loop.pair_edges([], reference)


def test_counts_per_period():
    clock = np.arange(200) * 266.7e-12 + 1e-12
    divided = clock[::30]
    assert list(loop.counts_per_period(divided, clock)) == [30] * (len(divided) - 1)
    assert list(loop.counts_per_period(clock[::29], clock))[0] == 29


def test_correction_sign():
    errors = [20.0, 15.0, 10.0, 6.0, 3.0]
    assert loop.correction_ok(errors, [8, 11, 10, 9, 9], 8, 4.0)
    assert not loop.correction_ok(errors, [8, 5, 6, 7, 7], 8, 4.0)
    assert not loop.correction_ok(errors, [8, 8, 8, 8, 8], 8, 4.0)
    assert loop.correction_ok([-20.0, -12.0, -7.0, -5.0], [8, 5, 6, 7], 8, 4.0)
    assert not loop.correction_ok([20.0, 22.0, 24.0, 26.0, 28.0], [8, 11, 13, 14, 15], 8, 4.0)
    with pytest.raises(loop.LoopError):
        loop.correction_ok(errors, [8, 9], 8, 4.0)
    with pytest.raises(loop.LoopError):
        loop.correction_ok([1.0, 1.0, 1.0, 1.0], [8, 8, 8, 8], 8, 4.0)


def test_lock_held():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert loop.lock_held(times, [0, 1, 0, 1, 1], 4.0) == 3.0
    assert loop.lock_held(times, [0, 1, 1, 1, 0], 4.0) is None
    assert loop.lock_held(times, [0, 0, 1, 1, 1], 5.0) is None


def test_register_rows_follow_their_change_times():
    rows = loop.register_rows([(-1, 0, 1, None), (0, 1, 0, (0x6, 0x0850)), (1, 1, 0, None)], [4.25e-9, 7.25e-9])
    times = [float(row.split()[0]) for row in rows]
    assert times == pytest.approx([0.0, 4.25e-9, 7.25e-9])
    states = rows[1].split()[1:]
    assert len(states) == 31
    assert states[:3] == ["1s", "0s", "1s"]
    assert "".join(state[0] for state in states[3:7]) == "0110"
    assert int("".join(state[0] for state in states[7:]), 2) == 0x0850
    assert rows[0].split()[2] == "1s"
    with pytest.raises(IndexError):
        loop.register_rows([(2, 1, 0, None)], [4.25e-9])
