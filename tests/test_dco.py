import random

import numpy as np
import pytest

from omelock import dco, waves

NODES = [
    "v(outp)", "v(outn)", "v(vdd)", "v(itail)", "v(xdut.tail)", "v(pvt4)", "v(xdut.pvta4)", "v(xdut.pvtb4)",
    "v(acq4)", "v(xdut.acqa4)", "v(xdut.acqb4)", "v(trk0)", "v(xdut.trka0)", "v(xdut.trkb0)",
]


def tank(frequency, peak=0.8, duration=1.5e-9, step=2.5e-12, envelope=None):
    time = np.arange(0.0, duration, step)
    size = np.full_like(time, peak) if envelope is None else envelope(time)
    half = 0.5 * size * np.sin(2 * np.pi * frequency * time + 0.3)
    return time, 1.2 + half, 1.2 - half


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def code_file(folder, pvt, acq, trk, frequency, peak=0.8):
    time, outp, outn = tank(frequency, peak)
    columns = {"time": time, "v(outp)": outp, "v(outn)": outn}
    for name in NODES[2:]:
        columns[name] = np.full_like(time, 0.6)
    write(folder / f"dco_{pvt}_{acq}_{trk}.txt", columns)


def model(pvt, acq, trk):
    return 7.0e9 + 42e6 * pvt + 3e6 * acq + 0.5e6 * trk


def full_run(folder, frequency=model):
    codes = {(pvt, 16, 8) for pvt in range(32)} | {(16, acq, 8) for acq in range(32)}
    codes |= {(16, 16, trk) for trk in dco.TRK_CODES} | {(0, 0, 0), (31, 31, 16)}
    for pvt, acq, trk in codes:
        code_file(folder, pvt, acq, trk, frequency(pvt, acq, trk))
    time, outp, outn = tank(7.5e9, 0.7, duration=8e-9, envelope=lambda t: 0.7 * np.minimum(1.0, t / 4e-9))
    write(folder / dco.STARTUP_FILE, {"time": time, "v(outp)": outp, "v(outn)": outn})


# FREQUENCY AND AMPLITUDE

def test_frequency_of_a_known_tank():
    time, outp, outn = tank(7.5e9)
    assert dco.code_frequency(time, outp - outn) == pytest.approx(7.5e9, rel=1e-5)


def test_swapped_outputs_give_the_same_frequency():
    time, outp, outn = tank(6.9e9)
    assert dco.code_frequency(time, outn - outp) == pytest.approx(6.9e9, rel=1e-5)


def test_edges_before_settling_are_ignored():
    time, outp, outn = tank(8.0e9)
    slow = time < dco.SETTLE - 0.1e-9
    value = np.where(slow, np.sin(2 * np.pi * 4.0e9 * time), outp - outn)
    assert dco.code_frequency(time, value) == pytest.approx(8.0e9, rel=1e-4)


def test_amplitude_is_peak_differential():
    time, outp, outn = tank(7.5e9, peak=0.8)
    assert dco.amplitude(time, outp - outn) == pytest.approx(0.8, rel=2e-3)


def test_startup_time_of_a_linear_envelope():
    time, outp, outn = tank(7.5e9, duration=8e-9, envelope=lambda t: 0.9 * np.minimum(1.0, t / 4e-9))
    assert dco.startup_time(time, outp - outn) == pytest.approx(3.6e-9, abs=0.1e-9)


def test_startup_that_never_settles_fails():
    time, outp, outn = tank(7.5e9, duration=8e-9, envelope=lambda t: 0.1 + 0.1 * t / 8e-9)
    with pytest.raises(waves.WaveError):
        dco.startup_time(time, outp - outn)


def test_stopped_oscillator_fails():
    time = np.arange(0.0, 2.5e-9, 2.5e-12)
    with pytest.raises(waves.WaveError):
        dco.code_frequency(time, np.full_like(time, 0.01))


# STEPS

def test_largest_step_either_place():
    rising = [7.00e9, 7.04e9, 7.10e9, 7.12e9]
    assert dco.largest_step(rising) == pytest.approx(60e6)
    assert dco.largest_step(rising[::-1]) == pytest.approx(60e6)
    early = [7.00e9, 7.08e9, 7.10e9, 7.12e9]
    assert dco.largest_step(early) == pytest.approx(80e6)


def test_negative_step_counts_by_size():
    assert dco.largest_step([7.00e9, 7.05e9, 6.95e9, 7.00e9]) == pytest.approx(100e6)


def test_sweep_orders_codes_whatever_order_they_come_in():
    table = [(16, acq, 8, 7.0e9 + 3e6 * acq + (9e6 if acq >= 16 else 0)) for acq in range(32)]
    table += [(0, 0, 0, 6.0e9), (16, 5, 3, 1.0)]
    random.Random(5).shuffle(table)
    frequencies = dco.sweep(table, "acq")
    assert frequencies[0] == pytest.approx(7.0e9)
    assert dco.largest_step(frequencies) == pytest.approx(12e6)


def test_sweep_with_a_missing_code_fails():
    table = [(pvt, 16, 8, model(pvt, 16, 8)) for pvt in range(32) if pvt != 17]
    with pytest.raises(waves.WaveError):
        dco.sweep(table, "pvt")


# DEVICE VOLTAGE

def test_device_vmax_finds_the_largest_pair():
    time = np.linspace(0.0, 1e-9, 50)
    data = {name: np.full_like(time, 0.5) for name in NODES}
    data["time"] = time
    data["v(vdd)"] = np.full_like(time, 1.2)
    data["v(xdut.pvta4)"] = 1.2 + 0.5 * np.sin(2 * np.pi * 5e9 * time)
    data["v(xdut.pvtb4)"] = 1.2 - 0.5 * np.sin(2 * np.pi * 5e9 * time)
    data["v(pvt4)"] = np.zeros_like(time)
    assert dco.device_vmax(data) == pytest.approx(1.7, abs=0.01)


def test_device_vmax_needs_every_node():
    time = np.linspace(0.0, 1e-9, 50)
    data = {name: np.zeros_like(time) for name in NODES if name != "v(xdut.tail)"}
    data["time"] = time
    with pytest.raises(waves.WaveError):
        dco.device_vmax(data)


# RUN FOLDER

def test_figures_of_a_synthetic_run(tmp_path):
    full_run(tmp_path)
    result, table, _ = dco.figures(tmp_path)
    assert result["fmin_ghz"] == pytest.approx(7.0, abs=1e-4)
    assert result["fmax_ghz"] == pytest.approx(model(31, 31, 16) / 1e9, abs=1e-4)
    assert result["pvt_step_mhz"] == pytest.approx(42, abs=0.2)
    assert result["acq_step_mhz"] == pytest.approx(3, abs=0.2)
    assert result["trk_unit_mhz"] == pytest.approx(0.5, abs=0.1)
    assert result["acq_span_per_pvt_step"] == pytest.approx(93 / 42, rel=0.02)
    assert result["track_span_per_acq_step"] == pytest.approx(8 / 3, rel=0.05)
    assert result["amplitude_v"] == pytest.approx(0.7, rel=0.01)
    assert result["startup_ns"] == pytest.approx(3.6, abs=0.1)
    assert len(table) == 32 + 31 + 4 + 2


def test_code_table_reads_back(tmp_path):
    full_run(tmp_path)
    _, table, _ = dco.figures(tmp_path)
    dco.write_codes(tmp_path / dco.CODES_FILE, table)
    back = dco.read_written_codes(tmp_path / dco.CODES_FILE)
    assert len(back) == len(table)
    assert dict(((p, a, t), f) for p, a, t, f in back)[(16, 16, 8)] == pytest.approx(model(16, 16, 8), rel=1e-5)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        dco.read_codes(tmp_path / "absent")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        dco.read_codes(tmp_path)


def test_garbled_code_file_fails(tmp_path):
    full_run(tmp_path)
    path = tmp_path / "dco_16_16_8.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        dco.figures(tmp_path)


def test_missing_startup_file_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / dco.STARTUP_FILE).unlink()
    with pytest.raises(waves.WaveError):
        dco.figures(tmp_path)


def test_garbled_code_table_fails(tmp_path):
    path = tmp_path / dco.CODES_FILE
    path.write_text("pvt acq trk frequency_ghz\n1 2 x 7.5\n")
    with pytest.raises(waves.WaveError):
        dco.read_written_codes(path)


def test_main_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() != 0
