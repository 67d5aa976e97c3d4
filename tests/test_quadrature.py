import numpy as np
import pytest

from omelock import quadrature
from omelock.waves import WaveError

VDD = 1.2
INPUT_HZ = 7.5e9
PERIOD = 2 / INPUT_HZ
TANK_V = 0.5
STEP = 1e-12
NAMES = ["time", "v(lane0_i)", "v(lane0_q)", "v(ckp)", "v(ckn)", "i(vmdiv2)", "i(vmc2c)"]


def clock(time, delay, duty=0.5, edge=20e-12):
    """Trapezoid clock of the output period, rising at delay plus whole periods."""
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def bench(spacing_deg=90.0, duty=0.5, duration=8e-9):
    time = np.arange(0.0, duration, STEP)
    start = 37e-12
    tank = TANK_V * np.sin(2 * np.pi * INPUT_HZ * time)
    return {
        "time": time,
        "v(lane0_i)": clock(time, start, duty),
        "v(lane0_q)": clock(time, start + spacing_deg / 360 * PERIOD, duty),
        "v(ckp)": VDD + tank,
        "v(ckn)": VDD - tank,
        "i(vmdiv2)": np.full_like(time, 6e-3),
        "i(vmc2c)": np.full_like(time, 27e-3),
    }


def write(path, waves):
    columns = np.column_stack([waves[name] for name in NAMES])
    lines = [" ".join(NAMES)] + [" ".join(f"{value:.9e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spacing", [90.0, 93.0, 87.0])
def test_known_spacing(spacing):
    figures = quadrature.measure(bench(spacing), VDD)
    assert figures["iq_spacing_deg"] == pytest.approx(spacing, abs=0.05)


def test_q_leading_i_gives_the_other_sign():
    figures = quadrature.measure(bench(-90.0), VDD)
    assert figures["iq_spacing_deg"] == pytest.approx(-90.0, abs=0.05)


def test_swapped_lanes_give_the_other_sign():
    waves = bench(93.0)
    waves["v(lane0_i)"], waves["v(lane0_q)"] = waves["v(lane0_q)"], waves["v(lane0_i)"]
    assert quadrature.measure(waves, VDD)["iq_spacing_deg"] == pytest.approx(-93.0, abs=0.05)


def test_inverted_q_is_caught_as_far_from_quadrature():
    waves = bench(90.0)
    waves["v(lane0_q)"] = VDD - waves["v(lane0_q)"]
    assert quadrature.measure(waves, VDD)["iq_spacing_deg"] == pytest.approx(-90.0, abs=0.1)


def test_duty_swing_and_currents():
    figures = quadrature.measure(bench(90.0, duty=0.4), VDD)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.1)
    assert figures["swing_in_v"] == pytest.approx(4 * TANK_V, abs=0.01)
    assert figures["div2_current_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["c2c_current_ma"] == pytest.approx(27.0, rel=1e-3)


def test_wrong_division_ratio_fails():
    waves = bench(90.0)
    time = waves["time"]
    tank = TANK_V * np.sin(np.pi * INPUT_HZ * time)
    waves["v(ckp)"], waves["v(ckn)"] = VDD + tank, VDD - tank
    with pytest.raises(WaveError, match="input periods"):
        quadrature.measure(waves, VDD)


def test_stopped_divider_fails():
    waves = bench(90.0)
    waves["v(lane0_i)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(WaveError):
        quadrature.measure(waves, VDD)


def test_unsettled_spacing_fails():
    waves = bench(90.0)
    time = waves["time"]
    waves["v(lane0_q)"] = clock(time, 37e-12 + PERIOD / 4 + (time - 5e-9) * 0.004)
    with pytest.raises(WaveError, match="spreads"):
        quadrature.measure(waves, VDD)


def test_short_run_fails():
    with pytest.raises(WaveError):
        quadrature.measure(bench(90.0, duration=4e-9), VDD)


def test_missing_vector_fails():
    waves = bench(90.0)
    del waves["i(vmc2c)"]
    with pytest.raises(WaveError, match="i\\(vmc2c\\)"):
        quadrature.measure(waves, VDD)


def test_current_out_of_the_block_fails():
    waves = bench(90.0)
    waves["i(vmdiv2)"] = -waves["i(vmdiv2)"]
    with pytest.raises(WaveError, match="flows out"):
        quadrature.measure(waves, VDD)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / quadrature.WAVES, bench(91.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert quadrature.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert set(figures) == {"iq_spacing_deg", "duty_pct", "swing_in_v", "div2_current_ma", "c2c_current_ma"}
    assert float(figures["iq_spacing_deg"]) == pytest.approx(91.0, abs=0.05)


def test_main_fails_on_missing_and_garbled_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert quadrature.main() == 1
    write(tmp_path / quadrature.WAVES, bench(90.0))
    text = (tmp_path / quadrature.WAVES).read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / quadrature.WAVES).write_text("\n".join(text) + "\n")
    assert quadrature.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert quadrature.main() == 1
    assert "=" not in capsys.readouterr().out
