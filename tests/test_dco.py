import numpy as np
import pytest

from omelock import dco, waves

STEP = 2.5e-12
PORTS = ("outp outn pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 "
         "trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 itail vdd vss")
CELL = f""".subckt dco {PORTS}
* PAIR
xm1 outp outn tail vss sg13_lv_nmos w=160u l=0.13u ; pair
xm2 outn outp tail vss sg13_lv_nmos w=160u
+ l=0.13u
* SWITCH
xs4 pvta4 pvt4 pvtb4 vss sg13_lv_nmos w=299u l=0.13u
xcp outp pvta4 cap_cmim w=13u l=13u
.ends dco
"""


def tank(frequency, peak=0.8, duration=1.5e-9, envelope=None):
    time = np.arange(0.0, duration, STEP)
    size = np.full_like(time, peak) if envelope is None else envelope(time)
    half = 0.5 * size * np.sin(2 * np.pi * frequency * time + 0.3)
    return time, 1.2 + half, 1.2 - half


def stepped(before, after, decay=0.0, tau=1e-9, duration=9.6e-9, peak=0.8):
    """Tank whose frequency jumps at the step time and then decays from after + decay to after."""
    time = np.arange(0.0, duration, STEP)
    late = time >= dco.STEP_TIME
    frequency = np.where(late, after + decay * np.exp(-(time - dco.STEP_TIME) / tau), before)
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    half = 0.5 * peak * np.sin(phase + 0.3)
    return time, 1.2 + half, 1.2 - half


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def long_columns(time, outp, outn):
    columns = {"time": time, "v(outp)": outp, "v(outn)": outn, "v(xdut.tail)": np.full_like(time, 0.6),
               "v(pvt4)": np.zeros_like(time)}
    swing = (outp - outn) * 0.3
    columns["v(xdut.pvta4)"] = 1.2 + swing
    columns["v(xdut.pvtb4)"] = 1.2 - swing
    return columns


def model(pvt, acq, trk):
    return 7.0e9 + 42e6 * pvt + (10e6 if pvt >= 16 else 0) + 3e6 * acq + 0.5e6 * trk


def full_run(folder, frequency=model, decay=0.2e6):
    for pvt in dco.BANK_CODES:
        write(folder / f"dco_{pvt}_16_8.txt", dict(zip(("time", "v(outp)", "v(outn)"), tank(frequency(pvt, 16, 8)))))
    for acq in dco.BANK_CODES:
        write(folder / f"dco_16_{acq}_8.txt", dict(zip(("time", "v(outp)", "v(outn)"), tank(frequency(16, acq, 8)))))
    holds = [(15, 16, 8), (16, 15, 8), (16, 16, 0), (16, 16, 16), (0, 0, 0), (31, 31, 16)]
    for code in holds:
        f = frequency(*code)
        write(folder / ("dco_hold_%d_%d_%d.txt" % code), long_columns(*stepped(f, f)))
    f = frequency(16, 16, 8)
    time, outp, outn = stepped(f, f)
    envelope = np.minimum(1.0, time / 3e-9)
    half = (outp - outn) / 2 * envelope
    write(folder / "dco_hold_16_16_8.txt", long_columns(time, 1.2 + half, 1.2 - half))
    for start, stop in dco.STEPS.values():
        sign = 1 if frequency(*stop) > frequency(*start) else -1
        columns = long_columns(*stepped(frequency(*start), frequency(*stop), decay=-sign * decay * np.exp(8.3)))
        write(folder / ("dco_step_%d_%d_%d_to_%d_%d_%d.txt" % (start + stop)), columns)
    margin_folder(folder)


def synthetic_settle_units(decay=0.2e6, unit=0.5e6):
    worst_error = 0.0
    start = dco.STEP_TIME + dco.SETTLE_LIMIT
    for begin, end in dco.STEPS.values():
        time, outp, outn = stepped(model(*begin), model(*end))
        edges = dco.rising_edges(time, outp - outn, start, start + dco.CHECK_WINDOW)
        first, last = (edges[[0, -1]] - dco.STEP_TIME) * 1e9 - 8.3
        worst_error = max(worst_error, decay * (np.exp(-first) - np.exp(-last)) / (last - first))
    return worst_error / unit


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
    time = np.arange(0.0, 2.5e-9, STEP)
    with pytest.raises(waves.WaveError):
        dco.code_frequency(time, np.full_like(time, 0.01))


# STEPS

def test_largest_step_found_either_place():
    low = {15: 7.00e9, 16: 7.06e9, 23: 7.30e9, 24: 7.34e9, 27: 7.5e9, 28: 7.54e9, 29: 7.6e9, 30: 7.64e9, 31: 7.68e9}
    assert dco.largest_step(low) == (pytest.approx(60e6), (15, 16))
    high = dict(low)
    high[16] = 7.04e9
    high[31] = 7.72e9
    assert dco.largest_step(high) == (pytest.approx(80e6), (30, 31))


def test_negative_step_counts_by_size():
    codes = {15: 7.10e9, 16: 7.00e9, 23: 7.3e9, 24: 7.32e9, 27: 7.4e9, 28: 7.42e9, 29: 7.5e9, 30: 7.52e9, 31: 7.54e9}
    assert dco.largest_step(codes)[0] == pytest.approx(100e6)


def test_largest_step_without_a_bounding_code_fails():
    with pytest.raises(waves.WaveError):
        dco.largest_step({15: 7.0e9, 16: 7.04e9})


def test_step_in_tracking_units():
    trk = {0: 7.5000e9, 8: 7.5035e9, 16: 7.5070e9}
    assert dco.in_tracking_units(4.375e6, trk) == pytest.approx(10.0)
    assert dco.in_tracking_units(2.1875e6, trk) == pytest.approx(5.0)


def test_tracking_bank_that_lowers_the_frequency_fails():
    trk = {0: 7.5070e9, 8: 7.5035e9, 16: 7.5000e9}
    with pytest.raises(waves.WaveError):
        dco.in_tracking_units(4.375e6, trk)


def test_frozen_tracking_bank_fails():
    with pytest.raises(waves.WaveError):
        dco.in_tracking_units(4.375e6, {0: 7.5e9, 8: 7.5e9, 16: 7.5e9})


def test_sweep_with_a_missing_code_fails():
    table = [(pvt, 16, 8, model(pvt, 16, 8)) for pvt in dco.BANK_CODES if pvt != 24]
    with pytest.raises(waves.WaveError):
        dco.sweep(table, "pvt")


# SETTLING

def test_settle_error_of_a_known_decay():
    time, outp, outn = stepped(7.30e9, 7.34e9, decay=2e6 * np.exp(8.3))
    step = {"time": time, "v(outp)": outp, "v(outn)": outn}
    time, outp, outn = stepped(7.34e9, 7.34e9)
    final = {"time": time, "v(outp)": outp, "v(outn)": outn}
    # mean of 2 MHz exp(-(t - 8.3 ns)/1 ns) over 8 to 8.6 ns after the step
    expected = 2e6 * (np.exp(0.3) - np.exp(-0.3)) / 0.6
    assert dco.settle_error(step, final) == pytest.approx(expected, rel=0.05)


def test_settle_error_keeps_its_sign():
    time, outp, outn = stepped(7.40e9, 7.34e9, decay=-2e6 * np.exp(8.3))
    step = {"time": time, "v(outp)": outp, "v(outn)": outn}
    time, outp, outn = stepped(7.34e9, 7.34e9)
    final = {"time": time, "v(outp)": outp, "v(outn)": outn}
    assert dco.settle_error(step, final) < -1.5e6


def test_settle_time_of_a_known_decay():
    time, outp, outn = stepped(7.30e9, 7.34e9, decay=100e6)
    step = {"time": time, "v(outp)": outp, "v(outn)": outn}
    time, outp, outn = stepped(7.34e9, 7.34e9)
    final = {"time": time, "v(outp)": outp, "v(outn)": outn}
    # 100 MHz exp(-t/1 ns) falls to 1 MHz at 4.6 ns; the windows are 0.6 ns long, half-overlapped
    assert dco.settle_time(step, final, 1e6) == pytest.approx(4.6e-9 + 0.3e-9, abs=0.35e-9)


def test_check_window_reads_a_slow_tank():
    time, outp, outn = tank(6.3e9, duration=9e-9)
    data = {"time": time, "v(outp)": outp, "v(outn)": outn}
    assert dco.check_frequency(data) == pytest.approx(6.3e9, rel=1e-4)


def test_check_window_with_two_edges_fails():
    time, outp, outn = tank(3.0e9, duration=9e-9)
    with pytest.raises(waves.WaveError):
        dco.check_frequency({"time": time, "v(outp)": outp, "v(outn)": outn})


def test_short_run_has_no_check_window():
    time, outp, outn = tank(7.3e9, duration=5e-9)
    with pytest.raises(waves.WaveError):
        dco.check_frequency({"time": time, "v(outp)": outp, "v(outn)": outn})


def test_worst_either_order():
    assert dco.worst({"a": 0.2, "b": -0.9, "c": 0.5}) == ("b", -0.9)
    assert dco.worst({"c": 0.5, "b": -0.9, "a": 0.2}) == ("b", -0.9)
    with pytest.raises(waves.WaveError):
        dco.worst({})


# START-UP MARGIN

PAIR = (20e-3, 1.5e-3, 1.8e-3)
COIL_OHMS = 2.1


def small_signal(injected, pair=PAIR, tail_load=0.3e-3, mirror_gm=60e-3, diode=1.5e-3):
    """Node voltages near DC of a pair on a coil, a tail mirror and its diode, for currents into outp, outn, itail."""
    gm, gds, gmb = pair
    coil = 1 / COIL_OHMS
    # nodes: outp, outn, tail, itail
    matrix = np.array([
        [coil + gds, gm, -(gm + gds + gmb), 0.0],
        [gm, coil + gds, -(gm + gds + gmb), 0.0],
        [-(gm + gds), -(gm + gds), 2 * (gm + gds + gmb) + tail_load, mirror_gm],
        [0.0, 0.0, 0.0, diode],
    ])
    into_p, into_n, into_itail = injected
    vp, vn, vt, _ = np.linalg.solve(matrix, np.array([into_p, into_n, 0.0, into_itail]))
    return {"v(outp)": vp, "v(outn)": vn, "v(xdut.tail)": vt, "v(coilp)": COIL_OHMS, "v(coiln)": 0.0}


def margin_runs(pair=PAIR):
    injections = {"differential": (-1.0, 1.0, 0.0), "common": (1.0, 1.0, 0.0), "tail": (0.0, 0.0, 1.0)}
    return [(injections[name][:2], small_signal(injections[name], pair)) for name in dco.MARGIN_RUNS]


def write_ac(path, frequency, columns):
    names = ["frequency"] + [name for name in columns for _ in (0, 1)]
    rows = [np.atleast_1d(frequency)]
    for value in columns.values():
        value = np.atleast_1d(np.asarray(value, dtype=complex))
        rows += [value.real, value.imag]
    table = np.column_stack(rows)
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{x:.12e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def tank_sweep(conductance, capacitance=0.45e-12, inductance=1.0e-9):
    frequency = np.linspace(6e9, 9e9, 301)
    omega = 2 * np.pi * frequency
    admittance = conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return {"frequency": frequency, "v(outp)": -0.5 / admittance, "v(outn)": 0.5 / admittance}


def margin_folder(folder, pair=PAIR, conductance=-7e-3):
    for (injected, voltages), name in zip(margin_runs(pair), dco.MARGIN_RUNS):
        write_ac(folder / dco.MARGIN_FILE.format(name), 1e3, voltages)
    sweep = tank_sweep(conductance)
    write_ac(folder / dco.RESONANCE_FILE, sweep.pop("frequency"), sweep)


def test_pair_conductances_of_a_known_pair():
    gm, gds, gmb = dco.pair_conductances(margin_runs())
    assert gm == pytest.approx(PAIR[0], rel=1e-6)
    assert gds == pytest.approx(PAIR[1], rel=1e-6)
    assert gmb == pytest.approx(PAIR[2], rel=1e-6)


def test_pair_conductances_with_the_differential_probe_reversed():
    runs = margin_runs()
    (into_p, into_n), voltages = runs[0]
    runs[0] = ((into_n, into_p), voltages)
    gm = dco.pair_conductances(runs)[0]
    assert not 0.5 * PAIR[0] < gm < 2 * PAIR[0]


def test_pair_conductances_need_three_runs():
    with pytest.raises(waves.WaveError):
        dco.pair_conductances(margin_runs()[:2])


def test_pair_conductances_need_the_tail():
    runs = margin_runs()
    del runs[1][1]["v(xdut.tail)"]
    with pytest.raises(waves.WaveError):
        dco.pair_conductances(runs)


def test_currents_that_fit_no_pair_fail():
    runs = margin_runs()
    runs[2][1]["v(outp)"] *= 1.5
    with pytest.raises(waves.WaveError):
        dco.pair_conductances(runs)


def test_resonance_of_a_known_tank():
    sweep = tank_sweep(-7e-3)
    at, conductance = dco.resonance(sweep)
    assert at == pytest.approx(1 / (2 * np.pi * np.sqrt(0.45e-12 * 1.0e-9)), rel=1e-4)
    assert conductance == pytest.approx(-7e-3, rel=1e-3)


def test_resonance_with_swapped_outputs_fails():
    sweep = tank_sweep(-7e-3)
    sweep["v(outp)"], sweep["v(outn)"] = sweep["v(outn)"], sweep["v(outp)"]
    with pytest.raises(waves.WaveError):
        dco.resonance(sweep)


def test_resonance_outside_the_sweep_fails():
    sweep = tank_sweep(-7e-3, inductance=2.0e-9)
    with pytest.raises(waves.WaveError):
        dco.resonance(sweep)


def test_startup_margin_of_known_conductances():
    assert dco.startup_margin(20e-3, -7e-3) == pytest.approx(10 / 3)
    assert dco.startup_margin(20e-3, 5e-3) == pytest.approx(10 / 15)
    with pytest.raises(waves.WaveError):
        dco.startup_margin(20e-3, -12e-3)
    with pytest.raises(waves.WaveError):
        dco.startup_margin(-20e-3, 12e-3)


def test_margin_figures_from_files(tmp_path):
    margin_folder(tmp_path)
    figures = dco.margin_figures(tmp_path)
    assert figures["startup_margin"] == pytest.approx(10 / 3, rel=1e-3)
    assert figures["pair_gm_ms"] == pytest.approx(20, rel=1e-5)
    assert figures["tank_conductance_ms"] == pytest.approx(3, rel=1e-3)


def test_missing_margin_file_fails(tmp_path):
    margin_folder(tmp_path)
    (tmp_path / dco.MARGIN_FILE.format("tail")).unlink()
    with pytest.raises(waves.WaveError):
        dco.margin_figures(tmp_path)


def test_garbled_ac_file_fails(tmp_path):
    margin_folder(tmp_path)
    path = tmp_path / dco.RESONANCE_FILE
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(outn) v(outn)", "v(outn)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        dco.read_ac(path)
    lines = path.read_text().splitlines()
    lines[0] = " frequency v(outp) v(outp) v(outn) v(outn)"
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        dco.read_ac(path)


# DEVICE VOLTAGES

def device_data(tail, level, swing, gate):
    time = np.linspace(0.0, 1e-9, 200)
    wave = np.sin(2 * np.pi * 5e9 * time)
    return {"time": time, "v(outp)": 1.2 + 0.4 * wave, "v(outn)": 1.2 - 0.4 * wave, "v(xdut.tail)": np.full_like(time, tail),
            "v(pvt4)": np.full_like(time, gate), "v(xdut.pvta4)": level + swing * wave,
            "v(xdut.pvtb4)": level - swing * wave}


def test_subcircuit_joins_continuations_and_skips_passives():
    ports, devices = dco.subcircuit(CELL)
    assert ports[0] == "outp" and ports[-1] == "vss"
    assert [name for name, _, _ in devices] == ["xm1", "xm2", "xs4"]
    assert devices[1][1] == ["outn", "outp", "tail", "vss"]


def test_missing_subcircuit_fails():
    with pytest.raises(waves.WaveError):
        dco.subcircuit(CELL.replace(".subckt dco", ".subckt other"))


def test_largest_gate_voltage_either_device():
    ports, devices = dco.subcircuit(CELL)
    switch = dco.device_voltages(ports, devices, device_data(0.7, 1.2, 0.5, 0.0))
    assert switch["vgs"][0] == pytest.approx(1.7, abs=0.01)
    assert switch["vgs"][1].startswith("xs4")
    assert switch["vds"][0] == pytest.approx(1.0, abs=0.01)
    pair = dco.device_voltages(ports, devices, device_data(0.2, 0.05, 0.05, 1.2))
    assert pair["vgs"][0] == pytest.approx(1.4, abs=0.01)
    assert pair["vgs"][1].split()[0] in ("xm1", "xm2")
    reversed_devices = dco.device_voltages(ports, devices[::-1], device_data(0.2, 0.05, 0.05, 1.2))
    assert reversed_devices["vgs"][1].split()[0] in ("xm1", "xm2")
    assert dco.device_voltages(ports, devices[::-1], device_data(0.7, 1.2, 0.5, 0.0))["vgs"][1].startswith("xs4")


def test_device_voltages_need_every_node():
    ports, devices = dco.subcircuit(CELL)
    data = device_data(0.7, 1.2, 0.5, 0.0)
    del data["v(xdut.tail)"]
    with pytest.raises(waves.WaveError):
        dco.device_voltages(ports, devices, data)


# RUN FOLDER

def test_figures_of_a_synthetic_run(tmp_path):
    full_run(tmp_path)
    result, table, notes = dco.figures(tmp_path, CELL)
    assert result["fmin_ghz"] == pytest.approx(7.0, abs=1e-4)
    assert result["f_mid_ghz"] == pytest.approx(model(16, 16, 8) / 1e9, abs=1e-4)
    assert result["fmax_ghz"] == pytest.approx(model(31, 31, 16) / 1e9, abs=1e-4)
    assert result["pvt_step_mhz"] == pytest.approx(42 + 10 / 31, abs=0.1)
    assert result["pvt_step_max_mhz"] == pytest.approx(52, abs=0.2)
    assert result["acq_step_mhz"] == pytest.approx(3, abs=0.2)
    assert result["trk_unit_mhz"] == pytest.approx(0.5, abs=0.01)
    assert result["acq_span_per_pvt_step"] == pytest.approx(93 / 52, rel=0.02)
    assert result["track_span_per_acq_step"] == pytest.approx(8 / 3, rel=0.02)
    assert result["amplitude_v"] == pytest.approx(0.8, rel=0.01)
    assert result["startup_ns"] == pytest.approx(2.7, abs=0.15)
    # 0.2 MHz 8.3 ns after the step, averaged between the first and last edge in each check window,
    # against a 0.5 MHz unit. Crossings interpolated on the 2.5 ps grid add up to 0.03 units.
    assert result["settle_units"] == pytest.approx(synthetic_settle_units(), abs=0.03)
    assert result["settle_pvt_up_units"] < 0 < result["settle_pvt_down_units"]
    assert result["vgs_max_v"] == pytest.approx(1.2 + 0.3 * 0.8, abs=0.02)
    assert result["startup_margin"] == pytest.approx(10 / 3, rel=1e-3)
    assert any("15 to 16" in note for note in notes)


def test_code_table_reads_back(tmp_path):
    full_run(tmp_path)
    _, table, _ = dco.figures(tmp_path, CELL)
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
    path.unlink()
    path = tmp_path / "dco_16_23_8.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        dco.figures(tmp_path, CELL)


def test_missing_step_run_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / "dco_step_16_16_0_to_16_16_16.txt").unlink()
    with pytest.raises(waves.WaveError):
        dco.figures(tmp_path, CELL)


def test_garbled_code_table_fails(tmp_path):
    path = tmp_path / dco.CODES_FILE
    path.write_text("pvt acq trk frequency_ghz\n1 2 x 7.5\n")
    with pytest.raises(waves.WaveError):
        dco.read_written_codes(path)


def test_wave_with_a_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(outp)\n 0 1\n 1e-12 1\n 2e-12\n 3e-12 1\n")
    with pytest.raises(waves.WaveError):
        dco.read_wave(path)


def test_main_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dco.main() != 0


def test_settling_fails_without_a_simulator_result(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(Exception):
        dco.settling(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", vdd=1.2)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_table_with_a_header_alone_fails(tmp_path):
    for name, text in (("wave.txt", " time v(outp)\n"), ("ac.txt", " frequency v(outp) v(outp)\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(waves.WaveError):
            dco.read_wave(path) if name == "wave.txt" else dco.read_ac(path)


def test_wave_and_ac_refuse_each_other(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text(" time v(outp)\n 0 1\n 1e-12 1\n 2e-12 1\n")
    ac = tmp_path / "ac.txt"
    ac.write_text(" frequency v(outp) v(outp)\n 1e3 1 0\n")
    assert dco.read_wave(wave)["v(outp)"].tolist() == [1, 1, 1]
    assert dco.read_ac(ac)["v(outp)"][0] == 1 + 0j
    with pytest.raises(waves.WaveError):
        dco.read_wave(ac)
    with pytest.raises(waves.WaveError):
        dco.read_ac(wave)
