import numpy as np
import pytest

from omelock import dco, dco_top, spice, waves

STEP = 2.5e-12


def hold_run(path, frequency, duration=8.85e-9, early=None):
    """wrdata file of a differential tank at frequency, at early instead until the check window."""
    time = np.arange(0.0, duration, STEP)
    rate = np.full_like(time, frequency)
    if early is not None:
        rate[time < dco.STEP_TIME + dco.SETTLE_LIMIT - 0.1e-9] = early
    half = 0.4 * np.sin(2 * np.pi * np.cumsum(rate) * STEP + 0.3)
    rows = np.column_stack([time, 1.2 + half, 1.2 - half])
    lines = [" time v(outp) v(outn)"] + [" " + " ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_frequency_of_a_known_tank(tmp_path):
    hold_run(tmp_path / dco_top.TOP_FILE, 7.9e9)
    assert dco_top.top_frequency(tmp_path / dco_top.TOP_FILE) == pytest.approx(7.9e9, rel=1e-4)


def test_edges_before_the_check_window_are_ignored(tmp_path):
    hold_run(tmp_path / dco_top.TOP_FILE, 8.2e9, early=4.1e9)
    assert dco_top.top_frequency(tmp_path / dco_top.TOP_FILE) == pytest.approx(8.2e9, rel=1e-4)


def test_main_prints_the_frequency(tmp_path, monkeypatch, capsys):
    hold_run(tmp_path / "dco_hold_31_31_16.txt", 7.9e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco_top.main() == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "fmax_ghz"
    assert float(value) == pytest.approx(7.9, rel=1e-4)


def test_run_that_ends_before_the_window_fails(tmp_path):
    hold_run(tmp_path / dco_top.TOP_FILE, 7.9e9, duration=8e-9)
    with pytest.raises(waves.WaveError):
        dco_top.top_frequency(tmp_path / dco_top.TOP_FILE)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco_top.main() != 0
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / dco_top.TOP_FILE
    hold_run(path, 7.9e9)
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco_top.main() != 0
    assert capsys.readouterr().out == ""


def test_file_without_both_outputs_fails(tmp_path):
    path = tmp_path / dco_top.TOP_FILE
    hold_run(path, 7.9e9)
    lines = path.read_text().splitlines()
    lines = [" time v(outp)"] + [" ".join(line.split()[:2]) for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        dco_top.top_frequency(path)


def test_deck_writes_the_file_read():
    deck = (spice.ROOT / "benches" / "dco_top.sp").read_text()
    assert f"wrdata {dco_top.TOP_FILE} v(outp) v(outn)" in deck
    assert ".param pvt=31 acq=31 trk=16" in deck
