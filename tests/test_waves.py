import numpy as np
import pytest

from omelock import waves


def sine(frequency, duration, steps=2000, phase=0.0):
    time = np.linspace(0.0, duration, steps)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_rising_and_falling_edges_of_a_sine():
    time, value = sine(1e9, 5e-9)
    rises = waves.crossings(time, value, 0.0, "rise")
    falls = waves.crossings(time, value, 0.0, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert waves.frequency(rises) == pytest.approx(1e9, rel=1e-4)


def test_edges_follow_the_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert waves.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, value, 0.75, "fall") == pytest.approx([1.25])


def test_period_needs_two_edges():
    with pytest.raises(waves.WaveError):
        waves.period([1.0])


def test_unequal_lengths_fail():
    with pytest.raises(waves.WaveError):
        waves.crossings([0.0, 1.0], [0.0], 0.5)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 1 0\n 2e-9 0 1\n")
    data = waves.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"][1] == 1.0


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 x\n 2e-9 1\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)
    path.write_text(" time v(a)\n 0 0\n 1e-9 1 5\n 2e-9 1\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)
