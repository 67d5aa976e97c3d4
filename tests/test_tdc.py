import numpy as np
import pytest

from omelock import tdc
from omelock.waves import WaveError

VDD = 1.2
PERIOD = 8e-9
RAMP = 20e-12


def coarse_phases():
    early = -200 + 24 * np.arange(6)
    return np.ravel(np.column_stack([early, -early]))


def fine_phases():
    return -64.0 + 2 * np.arange(65)


def ramp(time, edges, levels):
    """A signal that moves to each level at its edge, with RAMP-long linear edges."""
    times, values, level = [0.0], [0.0], 0.0
    for edge, target in sorted(zip(edges, levels)):
        target = VDD if target else 0.0
        if target != level:
            times += [edge - RAMP / 2, edge + RAMP / 2]
            values += [level, target]
            level = target
    times.append(time[-1] + 1.0)
    values.append(level)
    return np.interp(time, times, values)


def table(phases_ps, bounds_ps, decide_ns=0.8, late_is_one=True, hold_slip=None):
    """Waveform table of an ideal TDC with the given stage thresholds, one event per FREF cycle."""
    phases = np.asarray(phases_ps) * 1e-12
    count = phases.size
    starts = 1e-9 + PERIOD * np.arange(count + 1)
    decide = np.broadcast_to(np.asarray(decide_ns, dtype=float) * 1e-9, (count,))
    marks = [starts, starts + PERIOD / 2, starts[:-1] + phases, starts[:-1] + phases + PERIOD / 2,
             starts[:-1] + decide]
    if hold_slip is not None:
        marks.append(starts[:-1] + hold_slip)
    points = np.concatenate([mark + offset for mark in marks for offset in (-RAMP, -RAMP / 2, 0, RAMP / 2, RAMP)])
    time = np.unique(np.concatenate([[0.0], points, [starts[-1] + 1e-9]]))

    wave = {"time": time}
    wave["v(ref)"] = ramp(time, np.ravel(np.column_stack([starts, starts + PERIOD / 2])), [1, 0] * (count + 1))
    wave["v(div)"] = ramp(time, np.ravel(np.column_stack([starts[:-1] + phases, starts[:-1] + phases + PERIOD / 2])),
                          [1, 0] * count)
    for index, bound in enumerate(bounds_ps):
        late = np.asarray(phases_ps) > bound
        bits = late if late_is_one else ~late
        edges = list(starts[:-1] + decide)
        levels = list(bits)
        if hold_slip is not None and index == 0:
            edges.append(starts[count // 2] + hold_slip)
            levels.append(not bits[count // 2])
        wave[f"v(q{index})"] = ramp(time, edges, levels)
    return wave


def uniform(step, offset=0.0):
    return [(index - 16) * step + offset for index in range(32)]


def figures(bounds, **options):
    found = tdc.events(table(coarse_phases(), bounds, **options), VDD)
    found += tdc.events(table(fine_phases(), bounds, **options), VDD)
    return tdc.measure(found)


def write(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_events_read_phase_and_word():
    found = tdc.events(table([-20.0, 30.0], uniform(8.0, 1.0), decide_ns=0.9), VDD)
    assert [event.phase_ps for event in found] == pytest.approx([-20.0, 30.0], abs=0.01)
    assert [event.code for event in found] == [14, 20]
    assert found[1].word[:20] == (1,) * 20 and found[1].word[20:] == (0,) * 12
    assert found[1].decide_ns == pytest.approx(0.9, abs=0.02)


def test_eight_picosecond_tdc():
    result = figures(uniform(8.0, 1.0))
    assert result["step_ps"] == pytest.approx(8.0)
    assert result["offset_ps"] == pytest.approx(1.0, abs=0.05)
    assert result["range_lo_ps"] == pytest.approx(-127.0, abs=12.5)
    assert result["range_hi_ps"] == pytest.approx(121.0, abs=12.5)
    assert result["lsb_fit_ps"] == pytest.approx(8.0, rel=0.03)
    assert result["dnl_max_lsb"] < 0.15
    assert result["inl_max_lsb"] < 0.15
    assert result["decide_ns"] == pytest.approx(0.8, abs=0.02)


def test_slow_and_fast_steps():
    slow = figures(uniform(11.0, 1.0))
    assert slow["step_ps"] == pytest.approx(128 / 11)
    assert slow["lsb_fit_ps"] == pytest.approx(11.0, rel=0.03)
    fast = figures(uniform(5.5, 1.0))
    assert fast["step_ps"] == pytest.approx(128 / 23)
    assert fast["lsb_fit_ps"] == pytest.approx(5.5, rel=0.03)


def test_late_offset_reads_positive():
    result = figures(uniform(8.0, 5.0))
    assert result["offset_ps"] == pytest.approx(5.0, abs=0.05)


def test_wide_code_shows_in_dnl():
    bounds = uniform(8.0, 1.0)
    bounds[20] += 4.0
    result = figures(bounds)
    assert result["dnl_max_lsb"] == pytest.approx(0.5, abs=0.15)


def test_stages_that_flip_together_give_a_large_step():
    result = figures([3.0] * 32)
    assert result["step_ps"] == pytest.approx(128.0)
    assert result["offset_ps"] == pytest.approx(3.0, abs=1.05)
    assert "lsb_fit_ps" not in result
    assert "unsaturated" in result["note"]


def test_stages_that_flip_together_with_swapped_sign_fail():
    with pytest.raises(WaveError):
        figures([3.0] * 32, late_is_one=False)


def test_swapped_sign_fails():
    with pytest.raises(WaveError):
        figures(uniform(8.0, 1.0), late_is_one=False)


def test_worst_decision_in_either_order():
    for slow, other in ((3, 9), (9, 3)):
        decide = np.full(12, 0.8)
        decide[slow], decide[other] = 1.3, 1.0
        found = tdc.events(table(coarse_phases(), uniform(8.0, 1.0), decide_ns=decide), VDD)
        assert max(event.decide_ns for event in found) == pytest.approx(1.3, abs=0.02)


def test_bit_that_fails_to_hold_shows_as_late_decision():
    found = tdc.events(table(fine_phases(), uniform(8.0, 1.0), hold_slip=6e-9), VDD)
    assert max(event.decide_ns for event in found) == pytest.approx(6.0, abs=0.02)


def test_sweep_with_a_gap_fails():
    phases = fine_phases()
    with pytest.raises(WaveError):
        tdc.step_ps(phases[phases != 0.0], np.arange(phases.size - 1))


def write_runs(folder, bounds, hold_decide_ns=0.8):
    write(folder / "tdc_coarse.txt", table(coarse_phases(), bounds))
    write(folder / "tdc_fine.txt", table(fine_phases(), bounds))
    write(folder / "tdc_hold.txt", table([-200.0, 200.0, -200.0, 200.0], bounds, decide_ns=hold_decide_ns))


def test_read_events_from_files(tmp_path):
    write_runs(tmp_path, uniform(8.0, 1.0), hold_decide_ns=1.1)
    result = tdc.measure(*tdc.read_events(tmp_path, VDD))
    assert result["step_ps"] == pytest.approx(8.0)
    assert result["decide_ns"] == pytest.approx(1.1, abs=0.02)


@pytest.mark.parametrize("name", ["tdc_coarse.txt", "tdc_fine.txt", "tdc_hold.txt"])
def test_missing_file_fails(tmp_path, name):
    write_runs(tmp_path, uniform(8.0, 1.0))
    (tmp_path / name).unlink()
    with pytest.raises(WaveError):
        tdc.read_events(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    write_runs(tmp_path, uniform(8.0, 1.0))
    (tmp_path / "tdc_fine.txt").write_text("time v(ref) v(div)\n0 0 0\n1e-9 0.6 nan\n2e-9 garbled 1\n")
    with pytest.raises(WaveError):
        tdc.read_events(tmp_path, VDD)


def test_missing_bit_fails():
    wave = table(fine_phases(), uniform(8.0, 1.0))
    del wave["v(q7)"]
    with pytest.raises(WaveError):
        tdc.events(wave, VDD)


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tdc.main() == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, uniform(8.0, 1.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert tdc.main() == 0
    assert "step_ps = 8\n" in capsys.readouterr().out
