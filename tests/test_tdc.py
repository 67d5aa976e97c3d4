import threading
from pathlib import Path

import numpy as np
import pytest

from omelock import spice, tdc
from omelock.waves import WaveError

VDD = 1.2
RAMP = 20e-12
SKEW = -7e-12
STAGE_DELAY = 70e-12
DECIDE = 50e-12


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


def pulses(time, rises, falls):
    edges = np.ravel(np.column_stack([rises, falls]))
    return ramp(time, edges, [1, 0] * len(rises))


def uniform(step, offset=0.0):
    return [(index - 16) * step + offset for index in range(32)]


def run_wave(sweep, bounds_ps, late_is_one=True):
    """Pins, stage clocks and bits of an ideal TDC with the given thresholds, pipelined as in the deck."""
    ref = sweep.ref_rises_s
    div = sweep.div_rises_s + SKEW
    delays = [(abs(stage - 16) + 1) * STAGE_DELAY for stage in range(tdc.STAGES)]
    marks = [ref, ref + tdc.REF_HIGH_S, div, sweep.div_falls_s]
    marks += [ref + delay + shift for delay in delays for shift in (0, DECIDE, tdc.REF_HIGH_S)]
    points = np.concatenate([mark + offset for mark in marks for offset in (-RAMP, -RAMP / 2, 0, RAMP / 2, RAMP)])
    time = np.unique(np.concatenate([[0.0], points, [sweep.stop_s]]))
    wave = {"time": time, "v(ref)": pulses(time, ref, ref + tdc.REF_HIGH_S),
            "v(div)": pulses(time, div, sweep.div_falls_s)}
    phases_ps = (div - ref) * 1e12
    for stage, delay in enumerate(delays):
        wave[f"v({tdc.clock_node(stage)})"] = pulses(time, ref + delay, ref + delay + tdc.REF_HIGH_S)
        late = phases_ps > bounds_ps[stage]
        wave[f"v(q{stage})"] = ramp(time, ref + delay + DECIDE, late if late_is_one else ~late)
    return wave


def measured(bounds_ps, late_is_one=True):
    sweep = tdc.plan()
    return tdc.read_words(run_wave(sweep, bounds_ps, late_is_one), VDD, sweep)


def write(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# SWEEP PLAN

def test_plan_keeps_every_stage_on_its_own_event():
    sweep = tdc.plan()
    rises, falls, phases = sweep.ref_rises_s, sweep.div_falls_s, sweep.phases_s
    assert np.all(falls - rises >= tdc.REACH_S + tdc.GUARD_S - 1e-15)
    assert np.all(falls - sweep.div_rises_s >= tdc.HIGH_MIN_S - 1e-15)
    assert np.all(rises[1:] - falls[:-1] >= tdc.REACH_S + tdc.GUARD_S + tdc.BROADEN_S - 1e-15)
    assert np.all(sweep.div_rises_s[1:] - falls[:-1] >= tdc.SETTLE_S - 1e-15)
    assert np.all(rises[1:] - rises[:-1] - tdc.REF_HIGH_S >= tdc.SETTLE_S - 1e-15)
    assert sweep.stop_s > rises[-1] + tdc.REF_HIGH_S


def test_plan_sweeps_the_window_finely_and_the_range_coarsely():
    phases = tdc.sweep_phases_ps()
    window = phases[(phases >= tdc.FINE_LOW_PS) & (phases <= tdc.FINE_HIGH_PS)]
    assert np.max(np.diff(window)) == pytest.approx(2.0)
    assert tdc.FINE_LOW_PS <= -tdc.WINDOW_PS + 10 and tdc.FINE_HIGH_PS >= tdc.WINDOW_PS + 10
    assert phases.min() == -196 and phases.max() == 196
    assert np.all(np.diff(phases) > 0)


def test_bench_sweep_is_finer_in_the_window_only():
    phases = tdc.sweep_phases_ps(tdc.BENCH_FINE_STEP_PS)
    window = phases[(phases >= tdc.FINE_LOW_PS) & (phases <= tdc.FINE_HIGH_PS)]
    assert np.max(np.diff(window)) == pytest.approx(tdc.BENCH_FINE_STEP_PS)
    assert tdc.BENCH_FINE_STEP_PS + 0.75 < 1.25 * tdc.SWEEP_STEP_PS
    assert window.min() == tdc.FINE_LOW_PS and window.max() >= tdc.FINE_HIGH_PS - tdc.BENCH_FINE_STEP_PS
    assert phases.min() == -196 and phases.max() == 196
    assert np.all(np.diff(phases) > 0)


def test_clock_nodes_follow_the_two_half_lines():
    assert tdc.clock_node(0) == "xdut.re16"
    assert tdc.clock_node(15) == "xdut.re1"
    assert tdc.clock_node(16) == "xdut.rl0"
    assert tdc.clock_node(31) == "xdut.rl15"
    with pytest.raises(ValueError):
        tdc.clock_node(32)


def test_deck_drives_the_cell_by_name_from_vdd(tmp_path):
    text = tdc.deck(tmp_path / "header.spice", tmp_path / "cells.spice", VDD, tdc.plan())
    assert text.splitlines()[0] == "TDC transfer over a swept FDIV phase"
    assert "vdd vdd 0 {vdd}" in text
    assert "dth0 dth1 dth2 vdd vss tdc\n" in text
    assert ".lib" not in text and ".temp" not in text
    assert "cwref ref vss 20f" in text and "cwdiv div vss 10f" in text


# READING THE RUN

def test_words_are_read_at_each_stage_clock():
    phases, words = measured(uniform(8.0, 2.0))
    sweep = tdc.plan()
    assert phases == pytest.approx(sweep.phases_s + SKEW, abs=1e-13)
    late = phases * 1e12 > 26.0
    assert np.array_equal(words[:, 19], late.astype(int))
    assert tdc.bubbles(words) == 0


def test_a_stage_whose_clock_loses_events_is_unread():
    sweep = tdc.plan()
    wave = run_wave(sweep, uniform(8.0, 2.0))
    wave["v(xdut.rl14)"] = np.where(wave["time"] < 20e-9, wave["v(xdut.rl14)"], 0.0)
    phases, words = tdc.read_words(wave, VDD, sweep)
    assert tdc.unread(words) == [30]
    assert tdc.bubbles(words) == 0
    result = tdc.analyse(phases, words)
    assert result["extrapolated"] == [30, 31]
    assert result["unread"] == [30]
    assert tdc.bench_figures(phases, words)["unread"] == 1


def test_a_missing_clock_node_fails():
    sweep = tdc.plan()
    wave = run_wave(sweep, uniform(8.0))
    del wave["v(xdut.rl3)"]
    with pytest.raises(WaveError):
        tdc.read_words(wave, VDD, sweep)


def test_a_lost_edge_fails():
    sweep = tdc.plan()
    wave = run_wave(sweep, uniform(8.0))
    short = tdc.plan(tdc.sweep_phases_ps()[:-1])
    with pytest.raises(WaveError):
        tdc.read_words(wave, VDD, short)


def test_a_phase_off_the_plan_fails():
    sweep = tdc.plan()
    wave = run_wave(sweep, uniform(8.0))
    moved = tdc.Plan(sweep.phases_s + 100e-12, sweep.ref_rises_s, sweep.div_falls_s, sweep.stop_s)
    with pytest.raises(WaveError):
        tdc.read_words(wave, VDD, moved)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / tdc.TRANSFER_WAVES
    path.write_text("time v(ref) v(div)\n0 0 0\n1e-9 0.6 nan\n2e-9 garbled 1\n")
    with pytest.raises(WaveError):
        tdc.read_words(tdc.read_wrdata(path), VDD, tdc.plan())


# TRANSFER FIGURES

def test_eight_picosecond_tdc():
    result = tdc.analyse(*measured(uniform(8.0, 2.0)))
    assert result["step_s"] == pytest.approx(8e-12, rel=0.02)
    assert result["offset_s"] == pytest.approx(2e-12, abs=1.05e-12)
    assert np.array(result["thresholds_s"]) == pytest.approx(np.array(uniform(8.0, 2.0)) * 1e-12, abs=3.1e-12)
    assert max(abs(value) for value in result["dnl"]) < 0.8
    assert len(result["thresholds_s"]) == 32 and len(result["inl"]) == 32


def test_bench_figures_of_an_eight_picosecond_tdc():
    figures = tdc.bench_figures(*measured(uniform(8.0, 2.0)))
    assert figures["step_ps"] == pytest.approx(8.0)
    assert figures["offset_ps"] == pytest.approx(2.0, abs=1.05)
    assert figures["range_lo_ps"] == pytest.approx(-126.0, abs=3.1)
    assert figures["range_hi_ps"] == pytest.approx(122.0, abs=3.1)
    assert figures["lsb_fit_ps"] == pytest.approx(8.0, rel=0.03)
    assert figures["dnl_max_lsb"] < 0.3
    assert figures["inl_max_lsb"] < 0.3


def test_slow_and_fast_steps():
    slow = tdc.bench_figures(*measured(uniform(11.0, 2.0)))
    assert slow["step_ps"] == pytest.approx(128 / 11)
    fast = tdc.bench_figures(*measured(uniform(5.5, 2.0)))
    assert fast["step_ps"] == pytest.approx(128 / 23)
    assert tdc.analyse(*measured(uniform(5.5, 2.0)))["step_s"] == pytest.approx(5.5e-12, rel=0.03)


def test_late_offset_reads_positive():
    assert tdc.analyse(*measured(uniform(8.0, 6.0)))["offset_s"] == pytest.approx(6e-12, abs=1.05e-12)
    assert tdc.analyse(*measured(uniform(8.0, -6.0)))["offset_s"] == pytest.approx(-6e-12, abs=1.05e-12)


def test_worst_code_width_in_either_order():
    for wide, narrow in ((20, 10), (10, 20)):
        bounds = uniform(8.0, 2.0)
        bounds[wide] += 4.0
        bounds[narrow] -= 2.0
        figures = tdc.bench_figures(*measured(bounds))
        assert figures["dnl_max_lsb"] == pytest.approx(0.5, abs=0.2)


def test_stages_that_flip_together_give_a_large_step():
    figures = tdc.bench_figures(*measured([3.0] * 32))
    assert figures["step_ps"] == pytest.approx(128.0)
    assert "lsb_fit_ps" not in figures
    assert "unsaturated" in figures["note"]


def test_swapped_sign_fails():
    with pytest.raises(WaveError):
        tdc.analyse(*measured(uniform(8.0, 2.0), late_is_one=False))


def test_thresholds_outside_the_sweep_are_extrapolated_and_listed():
    bounds = uniform(16.0, 2.0)
    result = tdc.analyse(*measured(bounds))
    assert result["extrapolated"] == [0, 1, 2, 3, 28, 29, 30, 31]
    assert result["step_s"] == pytest.approx(16e-12, rel=0.03)
    assert result["thresholds_s"][31] == pytest.approx(242e-12, abs=5e-12)
    figures = tdc.bench_figures(*measured(bounds))
    assert "range_hi_ps" not in figures and "range_lo_ps" not in figures
    assert figures["unresolved"] == 8
    assert "[0, 1, 2, 3, 28, 29, 30, 31]" in figures["note"]


def test_a_false_switch_beyond_the_range_is_not_taken():
    phases, words = measured(uniform(8.0, 2.0))
    words[:, 30] = phases > -20e-12
    result = tdc.analyse(phases, words)
    assert result["extrapolated"] == [30, 31]
    assert result["thresholds_s"][30] == pytest.approx(114e-12, abs=3e-12)


def test_stages_near_zero_that_never_switch_fail():
    bounds = uniform(8.0, 2.0)
    bounds[16] = 400.0
    with pytest.raises(WaveError):
        tdc.analyse(*measured(bounds))


def test_a_bubble_is_counted():
    bounds = uniform(8.0, 2.0)
    bounds[5], bounds[6] = bounds[6], bounds[5]
    phases, words = measured(bounds)
    assert tdc.bubbles(words) >= 1


def test_sweep_with_a_gap_fails():
    phases = -64.0 + 2 * np.arange(65)
    with pytest.raises(WaveError):
        tdc.step_ps(phases[phases != 0.0], np.arange(phases.size - 1))


# ENTRY POINTS

def test_transfer_without_a_header_fails(tmp_path):
    with pytest.raises(WaveError):
        tdc.transfer(tmp_path / "none.spice", tmp_path / "cells.spice", VDD, tmp_path)


def test_transfer_reads_its_run(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / ".spiceinit").write_text("")
    write(tmp_path / tdc.TRANSFER_WAVES, run_wave(tdc.plan(), uniform(8.0, 2.0)))
    write(tmp_path / tdc.DITHER_WAVES, dither_wave(SUBSTEPS))
    monkeypatch.setattr(spice, "run", lambda deck, folder, outputs=(): ("", 12.5))
    result = tdc.transfer(tmp_path / "header.spice", tmp_path / "cells.spice", VDD, tmp_path)
    assert result["step_s"] == pytest.approx(8e-12, rel=0.02)
    assert result["cpu_s"] == 25.0
    assert result["dither_s"] == pytest.approx(list(SUBSTEPS - SUBSTEPS[tdc.DITHER_IDLE]), abs=0.02e-12)
    assert result["dither_0_s"] == pytest.approx(-4e-12, abs=0.02e-12)
    assert (tmp_path / "tdc_transfer.sp").is_file() and (tmp_path / "tdc_dither.sp").is_file()


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tdc.main() == 1


# REFERENCE DITHER

SUBSTEPS = np.arange(tdc.DITHER_CODES) * 1e-12   # one picosecond a code


def dither_wave(delays, base=40e-12, lost=None, repeat_shift=0.0):
    """ref pin and lead-cell node of the dither deck with the given delay at each code."""
    rises = tdc.FIRST_S + tdc.DITHER_PERIOD_S * np.arange(len(tdc.DITHER_ORDER))
    outs = []
    for index, (rise, code) in enumerate(zip(rises, tdc.DITHER_ORDER)):
        shift = repeat_shift if index == len(tdc.DITHER_ORDER) - 4 else 0.0
        outs.append(rise + base + delays[code] + shift)
    outs = np.array(outs)
    if lost is not None:
        outs = np.delete(outs, lost)
    edges = np.concatenate([rises, rises + tdc.REF_HIGH_S, outs, outs + tdc.REF_HIGH_S])
    points = np.array([edge + offset for edge in edges for offset in (-RAMP, -RAMP / 2, 0, RAMP / 2, RAMP)])
    time = np.unique(np.concatenate([[0.0], points, [rises[-1] + tdc.DITHER_PERIOD_S]]))
    return {"time": time, "v(ref)": pulses(time, rises, rises + tdc.REF_HIGH_S),
            f"v({tdc.DITHER_NODE})": pulses(time, outs, outs + tdc.REF_HIGH_S)}


def test_dither_delays_are_taken_against_the_idle_code():
    delays = tdc.dither_delays(dither_wave(SUBSTEPS), VDD)
    assert delays == pytest.approx(SUBSTEPS - SUBSTEPS[tdc.DITHER_IDLE], abs=0.02e-12)
    doubled = tdc.dither_delays(dither_wave(2 * SUBSTEPS), VDD)
    assert doubled[-1] == pytest.approx(6e-12, abs=0.02e-12)


def test_the_idle_code_is_measured_again_and_must_repeat():
    assert tdc.DITHER_ORDER.count(tdc.DITHER_IDLE) == 3
    assert tdc.DITHER_ORDER[-4] == tdc.DITHER_IDLE
    with pytest.raises(WaveError):
        tdc.dither_delays(dither_wave(SUBSTEPS, repeat_shift=1e-12), VDD)
    tdc.dither_delays(dither_wave(SUBSTEPS, repeat_shift=0.1e-12), VDD)


def test_dither_figures_of_a_known_sweep():
    figures = tdc.dither_figures(SUBSTEPS - 4e-12, 8e-12)
    assert figures["dither_substep_ps"] == pytest.approx(1.0)
    assert figures["dither_span_steps"] == pytest.approx(1.0)
    assert figures["dither_substep_error"] == pytest.approx(0.0, abs=1e-9)
    assert tdc.dither_figures(SUBSTEPS, 16e-12)["dither_span_steps"] == pytest.approx(0.5)


def test_worst_substep_in_either_order():
    uneven = SUBSTEPS.copy()
    uneven[3:] += 0.5e-12
    figures = tdc.dither_figures(uneven, 8e-12)
    assert figures["dither_substep_error"] == pytest.approx(1.5 / (7.5 / 7) - 1)
    uneven = SUBSTEPS.copy()
    uneven[:3] -= 0.5e-12
    assert tdc.dither_figures(uneven, 8e-12)["dither_substep_error"] == pytest.approx(1.5 / (7.5 / 7) - 1)


def test_a_reversed_dither_fails():
    with pytest.raises(WaveError):
        tdc.dither_figures(-SUBSTEPS, 8e-12)


def test_dither_with_a_lost_edge_or_a_missing_node_fails():
    with pytest.raises(WaveError):
        tdc.dither_delays(dither_wave(SUBSTEPS, lost=4), VDD)
    wave = dither_wave(SUBSTEPS)
    del wave[f"v({tdc.DITHER_NODE})"]
    with pytest.raises(WaveError):
        tdc.dither_delays(wave, VDD)
    with pytest.raises(WaveError):
        tdc.dither_figures(SUBSTEPS[:5], 8e-12)


def test_dither_deck_drives_the_cell_by_name_from_vdd(tmp_path):
    text = tdc.dither_deck(tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    assert text.splitlines()[0] == "TDC reference delay at each dither code"
    assert "vdd vdd 0 {vdd}" in text and "dth0 dth1 dth2 vdd vss tdc\n" in text
    assert ".lib" not in text and ".temp" not in text
    assert text.count("sg13g2_buf_1") == tdc.DITHER_BITS


def test_transfer_deck_holds_the_idle_code():
    lines = tdc.dither_drivers(VDD, [(0.0, tdc.DITHER_IDLE)])
    levels = [float(line.split()[-1]) for line in lines if line.startswith("vdth")]
    assert levels == [0.0, 0.0, VDD]


def test_transfer_runs_its_two_decks_side_by_side(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    write(tmp_path / tdc.TRANSFER_WAVES, run_wave(tdc.plan(), uniform(8.0, 2.0)))
    write(tmp_path / tdc.DITHER_WAVES, dither_wave(SUBSTEPS))
    both = threading.Barrier(2, timeout=10)
    seen = []

    def run(deck, folder, outputs=()):
        seen.append((Path(deck).name, (Path(folder) / ".spiceinit").read_text(), list(outputs)))
        both.wait()
        return "", 1.0

    monkeypatch.setattr(spice, "run", run)
    result = tdc.transfer(tmp_path / "header.spice", tmp_path / "cells.spice", VDD, tmp_path)
    assert sorted(name for name, _, _ in seen) == ["tdc_dither.sp", "tdc_transfer.sp"]
    assert all("set norefvalue" in text for _, text, _ in seen)
    # Each run names the file it writes, so the loop and model benches can share it (omelock.runcache).
    assert sorted(name for _, _, names in seen for name in names) == ["tdc_dither.txt", "tdc_transfer.txt"]
    assert result["cpu_s"] == 2.0


def test_transfer_with_a_missing_netlist_starts_no_run(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* empty\n")
    monkeypatch.setattr(spice, "run", lambda deck, folder, outputs=(): pytest.fail("a run started"))
    with pytest.raises(WaveError):
        tdc.transfer(tmp_path / "header.spice", tmp_path / "cells.spice", VDD, tmp_path)
