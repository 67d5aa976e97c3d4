import numpy as np
import pytest

from omelock import realign, waves

VDD = 1.2
TV = 8e-9 / 30
STEP = 2e-12
EDGE = 20e-12


def square(time, rises, falls):
    points = [(0.0, 0.0)]
    for when, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        before, after = (0.0, VDD) if high else (VDD, 0.0)
        points += [(when - EDGE / 2, before), (when + EDGE / 2, after)]
    points.append((time[-1] + 1e-9, points[-1][1]))
    edges, values = zip(*points)
    return np.interp(time, edges, values)


def bench(offset=40e-12, high_cycles=15, period_cycles=30, current=200e-6, stray=True):
    """Waveforms of one phase: arm at 0.3 ns, realignment on the FREF edge at 9 ns."""
    time = np.arange(0.0, 34e-9, STEP)
    ck = np.arange(0.1e-9, 34e-9, TV)
    fref = np.arange(1e-9, 34e-9, 8e-9)
    first = 17e-9 + offset
    fdiv = np.arange(first, 34e-9, period_cycles * TV)
    fdiv_rises = list(fdiv) + ([9.4e-9] if stray else [])
    fdiv_falls = list(fdiv + high_cycles * TV) + ([9.6e-9] if stray else [])
    return {
        "time": time,
        "v(fref)": square(time, fref, fref + 4e-9),
        "v(arm)": square(time, [0.3e-9], []),
        "v(ck_i)": square(time, ck, ck + TV / 2),
        "v(fdiv)": square(time, fdiv_rises, [t for t in fdiv_falls if t < 34e-9]),
        "i(vmdiv)": np.full(time.shape, current),
    }


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_known_offset_count_duty_and_current():
    result = realign.measure(bench(offset=40e-12), VDD / 2)
    assert result["offset"] == pytest.approx(40e-12, abs=0.2e-12)
    assert result["count_ok"]
    assert result["duty"] == pytest.approx([0.5, 0.5], abs=1e-3)

    assert result["current"] == pytest.approx(200e-6, rel=1e-6)


def test_early_edge_is_negative():
    result = realign.measure(bench(offset=-90e-12), VDD / 2)
    assert result["offset"] == pytest.approx(-90e-12, abs=0.2e-12)


def test_duty_counts_the_high_time_not_the_low_time():
    result = realign.measure(bench(high_cycles=12), VDD / 2)
    assert result["duty"][0] == pytest.approx(12 / 30, abs=1e-3)


def test_short_period_is_not_ok():
    result = realign.measure(bench(period_cycles=29, high_cycles=14), VDD / 2)
    assert not result["count_ok"]


def test_stray_edges_before_the_preset_are_ignored():
    with_stray = realign.measure(bench(stray=True), VDD / 2)
    without = realign.measure(bench(stray=False), VDD / 2)
    assert with_stray["offset"] == pytest.approx(without["offset"], abs=1e-15)


def phase(offset, duty, current, ok=True):
    return {"offset": offset, "count_ok": ok, "duty": [duty], "current": current}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    results = [phase(100e-12, 0.49, 300e-6), phase(-120e-12, 0.52, 250e-6, ok=False)][::order]
    figures = realign.summary(results)
    assert figures["first_edge_ps"] == pytest.approx(120)
    assert figures["first_edge_min_ps"] == pytest.approx(-120)
    assert figures["first_edge_max_ps"] == pytest.approx(100)
    assert figures["duty_pct"] == pytest.approx(52)
    assert figures["current_ua"] == pytest.approx(300)
    assert figures["count_ok"] == 0


def test_whole_sweep_from_files(tmp_path):
    for number in range(realign.PHASES):
        write(tmp_path / f"realign_{number}.txt", bench(offset=(number * 40 - 130) * 1e-12))
    figures = realign.run(tmp_path, VDD / 2)
    last = (realign.PHASES - 1) * 40 - 130
    assert figures["first_edge_ps"] == pytest.approx(max(130, abs(last)), abs=0.2)
    assert figures["first_edge_min_ps"] == pytest.approx(-130, abs=0.2)
    assert figures["first_edge_max_ps"] == pytest.approx(last, abs=0.2)
    assert figures["count_ok"] == 1


def test_missing_phase_fails(tmp_path):
    for number in range(realign.PHASES - 1):
        write(tmp_path / f"realign_{number}.txt", bench())
    with pytest.raises(waves.WaveError):
        realign.run(tmp_path, VDD / 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "realign_0.txt"
    write(path, bench())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        realign.run(tmp_path, VDD / 2, phases=1)


def test_missing_vector_fails():
    data = bench()
    del data["v(arm)"]
    with pytest.raises(waves.WaveError):
        realign.measure(data, VDD / 2)


def test_no_arm_edge_fails():
    data = bench()
    data["v(arm)"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError):
        realign.measure(data, VDD / 2)


def test_too_few_periods_fail():
    data = bench()
    keep = data["time"] < 24e-9
    with pytest.raises(waves.WaveError):
        realign.measure({name: value[keep] for name, value in data.items()}, VDD / 2)


def test_main_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert realign.main() == 1
