"""DCO bench measurements: tuning per bank, bank settling, amplitude, start-up and device voltages."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from omelock import spice, waves

BENCH = spice.ROOT / "benches" / "dco.sp"
HOLD_FILE = re.compile(r"dco_hold_(\d+)_(\d+)_(\d+)\.txt")
STEP_FILE = re.compile(r"dco_step_(\d+)_(\d+)_(\d+)_to_(\d+)_(\d+)_(\d+)\.txt")
SWEEP_FILE = re.compile(r"dco_(\d+)_(\d+)_(\d+)\.txt")
CODES_FILE = "dco_codes.txt"
CELLS_FILE = "cells.spice"

# BANKS
PVT_BITS = 5
ACQ_BITS = 5
TRK_UNITS = 16
PVT_MID = 16
ACQ_MID = 16
TRK_MID = 8
TOP = 2**PVT_BITS - 1

# Within a binary bank every step that sets bit j and clears the bits below it changes the
# capacitance by the same amount, so the largest of them is the highest one, where the tank
# capacitance is least. These five transitions therefore bound the largest step of the bank.
BOUNDING_STEPS = ((15, 16), (23, 24), (27, 28), (29, 30), (30, 31))
BANK_CODES = (0, 15, 16, 23, 24, 27, 28, 29, 30, 31)
TRK_CODES = (0, 8, 16)

# TIMING
# Sweep runs start from a kick near their final amplitude and are read after SETTLE. Hold and
# step runs switch their codes at STEP_TIME and are read over CHECK_WINDOW starting 8 ns later.
# The check window holds only three rising edges below about 6.7 GHz, which the extracted DCO
# reaches at ss, so it asks for three.
SETTLE = 0.7e-9
STEP_TIME = 0.25e-9
SETTLE_LIMIT = 8e-9
CHECK_WINDOW = 0.6e-9
TRACE_WINDOW = 0.6e-9
AMPLITUDE_WINDOW = 1e-9
STARTUP_FRACTION = 0.9
SETTLED = 0.02
MIN_EDGES = 4
CHECK_EDGES = 3

# BENCH NETS
# The dco instance's nets in the bench, in port order; vss is ground.
DUT = "xdut"
DUT_NETS = (["outp", "outn"] + [f"pvt{k}" for k in range(PVT_BITS)] + [f"acq{k}" for k in range(ACQ_BITS)]
            + [f"trk{k}" for k in range(TRK_UNITS)] + ["itail", "vdd", "0"])

STEPS = {
    "pvt_up": ((15, 16, 8), (16, 16, 8)),
    "pvt_down": ((16, 16, 8), (15, 16, 8)),
    "acq_up": ((16, 15, 8), (16, 16, 8)),
    "acq_down": ((16, 16, 8), (16, 15, 8)),
    "trk_up": ((16, 16, 0), (16, 16, 16)),
    "trk_down": ((16, 16, 16), (16, 16, 0)),
}


# WAVEFORMS

def read_table(path, scale, kind):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into its header of names and its columns."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such {kind} file")
    with open(path) as stream:
        names = stream.readline().split()
    if len(names) < 2 or names[0] != scale:
        raise waves.WaveError(f"{path}: no header of vector names")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise waves.WaveError(f"{path}: {error}") from None
    if data.shape[0] < 1 or data.shape[1] != len(names):
        raise waves.WaveError(f"{path}: {data.shape[1]} columns under {len(names)} names, {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise waves.WaveError(f"{path}: values that are not finite")
    return names, data


def read_wave(path):
    """Read a transient wrdata file into a dict of arrays, the scale first."""
    names, data = read_table(path, "time", "waveform")
    if data.shape[0] < 3:
        raise waves.WaveError(f"{path}: {data.shape[0]} rows")
    if np.any(np.diff(data[:, 0]) < 0):
        raise waves.WaveError(f"{path}: the scale runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def differential(data):
    for name in ("v(outp)", "v(outn)"):
        if name not in data:
            raise waves.WaveError(f"no {name} in the waveform")
    return data["time"], data["v(outp)"] - data["v(outn)"]


def rising_edges(time, value, start, stop):
    edges = waves.crossings(time, value, 0.0, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def window_frequency(time, value, start, stop, min_edges=MIN_EDGES):
    """Mean frequency of the rising zero crossings between start and stop."""
    edges = rising_edges(time, value, start, stop)
    if edges.size < min_edges:
        raise waves.WaveError(f"{edges.size} rising edges from {start:g} to {stop:g} s, need {min_edges}")
    return waves.frequency(edges)


def code_frequency(time, value, settle=SETTLE):
    """Mean frequency of the rising zero crossings of value after settle."""
    return window_frequency(time, value, settle, time[-1])


def frequency_drift(time, value, settle=SETTLE):
    """Change of frequency between the first and second half of the measuring window."""
    edges = rising_edges(time, value, settle, time[-1])
    half = edges.size // 2
    if half < 2:
        raise waves.WaveError("too few edges to split the window")
    return waves.frequency(edges[half:]) - waves.frequency(edges[: half + 1])


def check_frequency(data, start=STEP_TIME + SETTLE_LIMIT, window=CHECK_WINDOW):
    time, value = differential(data)
    if time[-1] < start + window * 0.99:
        raise waves.WaveError(f"the run ends at {time[-1]:g} s, before its check window")
    return window_frequency(time, value, start, start + window, CHECK_EDGES)


# AMPLITUDE AND START-UP

def half_cycle_peaks(time, value):
    """Time and size of the largest |value| between successive zero crossings."""
    zeros = waves.crossings(time, value, 0.0, "both")
    if zeros.size < 3:
        raise waves.WaveError("fewer than three zero crossings")
    peaks = []
    for start, stop in zip(zeros[:-1], zeros[1:]):
        inside = (time >= start) & (time < stop)
        if not np.any(inside):
            continue
        index = np.argmax(np.abs(value[inside]))
        peaks.append((time[inside][index], abs(value[inside][index])))
    return np.array(peaks)


def amplitude(time, value, window=AMPLITUDE_WINDOW):
    """Peak differential amplitude, half the peak-to-peak value over the last window."""
    late = time >= time[-1] - window
    if np.count_nonzero(late) < 10:
        raise waves.WaveError("too few points in the amplitude window")
    return (value[late].max() - value[late].min()) / 2


def startup_time(time, value, fraction=STARTUP_FRACTION, window=AMPLITUDE_WINDOW):
    """First half-cycle peak that reaches fraction of the final amplitude, counted from t = 0."""
    final = amplitude(time, value, window)
    before = time < time[-1] - window
    if abs(amplitude(time[before], value[before], window) - final) > SETTLED * final:
        raise waves.WaveError("the amplitude is still moving at the end of the run")
    peaks = half_cycle_peaks(time, value)
    reached = np.nonzero(peaks[:, 1] >= fraction * final)[0]
    if reached.size == 0 or peaks[reached[0], 0] >= time[-1] - window:
        raise waves.WaveError("the amplitude does not settle inside the run")
    return peaks[reached[0], 0]


# SETTLING

def settle_error(step, final, start=STEP_TIME + SETTLE_LIMIT, window=CHECK_WINDOW):
    """Frequency of a step run less that of a run started at its new code, over the same window."""
    return check_frequency(step, start, window) - check_frequency(final, start, window)


def settle_time(step, final, unit, step_time=STEP_TIME, window=TRACE_WINDOW):
    """Time from the step to the end of the last window whose frequency is more than unit off."""
    step_time_axis, step_value = differential(step)
    final_time_axis, final_value = differential(final)
    end = min(step_time_axis[-1], final_time_axis[-1])
    last = step_time
    start = step_time
    while start + window <= end:
        error = (window_frequency(step_time_axis, step_value, start, start + window, 3)
                 - window_frequency(final_time_axis, final_value, start, start + window, 3))
        if abs(error) > unit:
            last = start + window
        start += window / 2
    return last - step_time


def worst(values):
    """Name and value of the entry of largest magnitude."""
    if not values:
        raise waves.WaveError("nothing to pick a worst from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def settling_figures(folder, unit):
    """Settling of every step in tracking units, from the step and hold runs of one run folder."""
    folder = Path(folder)
    if not unit > 0:
        raise waves.WaveError("the tracking unit must be positive")
    errors = {}
    times = {}
    for name, (start, stop) in STEPS.items():
        step = read_wave(folder / ("dco_step_%d_%d_%d_to_%d_%d_%d.txt" % (start + stop)))
        final = read_wave(folder / ("dco_hold_%d_%d_%d.txt" % stop))
        errors[name] = settle_error(step, final) / unit
        times[name] = settle_time(step, final, unit)
    return errors, times


def settling(header, netlist, folder, vdd=None):
    """Run the bench's hold and step runs on the given header and netlist; return the settling.

    The circuit is the DCO bench's own, up to its control section. Returns the error of each step
    8 ns after it, in tracking units, its time to settle within one unit, and the unit in Hz.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = BENCH.read_text()
    if ".control" not in text:
        raise waves.WaveError(f"{BENCH}: no control section")
    circuit = text.split(".control")[0].splitlines()[1:]
    lines = ["dco settling", f".include {header}", f".include {netlist}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += circuit + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    codes = {stop for _, stop in STEPS.values()}
    runs = [(code, code) for code in sorted(codes)] + list(STEPS.values())
    for start, stop in runs:
        for bank, first, last in zip(("pvt", "acq", "trk"), start, stop):
            lines += [f"alterparam {bank} = {first}", f"alterparam {bank}to = {last}"]
        name = ("dco_hold_%d_%d_%d" % stop) if start == stop else ("dco_step_%d_%d_%d_to_%d_%d_%d" % (start + stop))
        end = STEP_TIME + SETTLE_LIMIT + CHECK_WINDOW
        lines += ["reset", f"tran 2.5p {end:.4g} 0 2.5p", f"wrdata {name}.txt v(outp) v(outn)"]
    lines += [".endc", ".end"]
    deck = folder / "dco_settling.sp"
    deck.write_text("\n".join(lines) + "\n")
    spice.write_spiceinit(folder)
    spice.run(deck, folder)
    unit = tracking_unit(folder)
    errors, times = settling_figures(folder, unit)
    return {"errors_units": {name: float(value) for name, value in errors.items()},
            "settle_ns": {name: float(value) * 1e9 for name, value in times.items()}, "unit_hz": float(unit)}


def tracking_unit(folder):
    folder = Path(folder)
    low = check_frequency(read_wave(folder / "dco_hold_16_16_0.txt"))
    high = check_frequency(read_wave(folder / "dco_hold_16_16_16.txt"))
    return (high - low) / TRK_UNITS


# START-UP MARGIN
# Near DC only the pair and the coil conduct at the tank nodes, so three AC runs there give the
# pair's gm, gds and gmb from node voltages alone: differential, common mode, and through the tail
# mirror. Each run is named with the current it injects into outp and outn. A copy of the coil,
# driven at one end, gives the coil's share of that current.
MARGIN_RUNS = {"differential": (-1.0, 1.0), "common": (1.0, 1.0), "tail": (0.0, 0.0)}
MARGIN_FILE = "dco_margin_{}.txt"
RESONANCE_FILE = "dco_margin_resonance.txt"
MARGIN_NODES = ("v(outp)", "v(outn)", "v(xdut.tail)", "v(coilp)", "v(coiln)")
FIT_TOLERANCE = 1e-4


def read_ac(path):
    """Read an AC wrdata file into the frequency and complex vectors."""
    names, data = read_table(path, "frequency", "AC")
    pairs = names[1:]
    if len(pairs) % 2 or any(pairs[k] != pairs[k + 1] for k in range(0, len(pairs), 2)):
        raise waves.WaveError(f"{path}: the header does not give each vector twice")
    result = {"frequency": data[:, 0]}
    for k in range(0, len(pairs), 2):
        result[pairs[k]] = data[:, k + 1] + 1j * data[:, k + 2]
    return result


def pair_conductances(runs):
    """gm, gds and gmb of one device of the pair, from near-DC runs.

    runs is a list of ((injected into outp, injected into outn), voltages), the voltages holding
    the first point of every MARGIN_NODES vector. With the tail at vT, the pair takes
    i_p = gm (vn - vT) + gds (vp - vT) - gmb vT at outp, and the mirror image at outn.
    """
    if len(runs) < 3:
        raise waves.WaveError(f"{len(runs)} near-DC runs, need 3")
    rows = []
    taken = []
    for (into_p, into_n), voltages in runs:
        missing = [name for name in MARGIN_NODES if name not in voltages]
        if missing:
            raise waves.WaveError(f"no {', '.join(missing)} in a near-DC run")
        vp, vn, vt, coil_p, coil_n = (complex(voltages[name]) for name in MARGIN_NODES)
        coil = np.linalg.inv(np.array([[coil_p, coil_n], [coil_n, coil_p]]))
        into_coil = coil @ np.array([vp, vn])
        rows += [[(vn - vt).real, (vp - vt).real, -vt.real], [(vp - vt).real, (vn - vt).real, -vt.real]]
        taken += [(into_p - into_coil[0]).real, (into_n - into_coil[1]).real]
    rows = np.array(rows)
    taken = np.array(taken)
    if np.linalg.matrix_rank(rows) < 3:
        raise waves.WaveError("the near-DC runs do not separate gm, gds and gmb")
    solution = np.linalg.lstsq(rows, taken, rcond=None)[0]
    misfit = np.linalg.norm(rows @ solution - taken) / np.linalg.norm(taken)
    if not misfit <= FIT_TOLERANCE:
        raise waves.WaveError(f"the tank-node currents do not fit one cross-coupled pair (misfit {misfit:.2g})")
    gm, gds, gmb = (float(value) for value in solution)
    if not gm > 0:
        raise waves.WaveError(f"the pair has no positive gm ({gm:.3g} S)")
    return gm, gds, gmb


def resonance(data):
    """Frequency and conductance where the differential admittance's susceptance first rises through zero.

    The probe drives 1 A from outp to outn, so the admittance is 1 / (v(outn) - v(outp)).
    """
    for name in ("v(outp)", "v(outn)"):
        if name not in data:
            raise waves.WaveError(f"no {name} in the resonance sweep")
    frequency = data["frequency"]
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise waves.WaveError("the resonance sweep needs three or more rising frequencies")
    admittance = 1 / (data["v(outn)"] - data["v(outp)"])
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise waves.WaveError("the susceptance does not rise through zero in the sweep")
    k = rising[0]
    fraction = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    at = frequency[k] + fraction * (frequency[k + 1] - frequency[k])
    conductance = admittance.real[k] + fraction * (admittance.real[k + 1] - admittance.real[k])
    return float(at), float(conductance)


def startup_margin(gm, conductance):
    """gm Rp / 2, with the tank's conductance the resonant conductance less the pair's -gm/2."""
    tank = conductance + gm / 2
    if not gm > 0 or not tank > 0:
        raise waves.WaveError(f"no start-up margin from gm {gm:.3g} S and conductance {conductance:.3g} S")
    return (gm / 2) / tank


def margin_figures(folder):
    folder = Path(folder)
    runs = []
    for name, injected in MARGIN_RUNS.items():
        data = read_ac(folder / MARGIN_FILE.format(name))
        runs.append((injected, {key: value[0] for key, value in data.items()}))
    gm, gds, _ = pair_conductances(runs)
    at, conductance = resonance(read_ac(folder / RESONANCE_FILE))
    return {
        "startup_margin": startup_margin(gm, conductance),
        "margin_resonance_ghz": at / 1e9,
        "pair_gm_ms": gm * 1e3,
        "pair_gds_ms": gds * 1e3,
        "tank_conductance_ms": (conductance + gm / 2) * 1e3,
    }


# DEVICE VOLTAGES

def subcircuit(text, name="dco"):
    """Ports and devices (name, terminals, model) of one subcircuit, continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    ports = None
    devices = []
    for line in joined:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports = fields[2:]
            continue
        if ports is None or line.startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        model = next((field for field in fields[1:] if field.startswith("sg13_lv_")), None)
        if fields[0].lower().startswith("x") and model:
            devices.append((fields[0], fields[1:5], model))
    if ports is None:
        raise waves.WaveError(f"no subcircuit {name}")
    if not devices:
        raise waves.WaveError(f"subcircuit {name} holds no MOS device")
    return ports, devices


def vector(node, ports, nets=DUT_NETS, instance=DUT):
    if node in ports:
        net = nets[ports.index(node)]
        return "0" if net == "0" else f"v({net})"
    return f"v({instance}.{node})"


def device_voltages(ports, devices, data, label=""):
    """Largest gate-to-channel (VGS or VGD) and drain-to-source voltage of every device.

    Returns {"vgs": (volts, where), "vds": (volts, where)}.
    """
    zero = np.zeros_like(data["time"])
    result = {"vgs": (0.0, ""), "vds": (0.0, "")}
    for name, (drain, gate, source, _), _ in devices:
        values = []
        for node in (drain, gate, source):
            key = vector(node, ports)
            if key == "0":
                values.append(zero)
            elif key in data:
                values.append(data[key])
            else:
                raise waves.WaveError(f"{name}: no {key} in the waveform")
        drain_v, gate_v, source_v = values
        vgs = max(float(np.max(np.abs(gate_v - source_v))), float(np.max(np.abs(gate_v - drain_v))))
        vds = float(np.max(np.abs(drain_v - source_v)))
        if vgs > result["vgs"][0]:
            result["vgs"] = (vgs, f"{name} {label}".strip())
        if vds > result["vds"][0]:
            result["vds"] = (vds, f"{name} {label}".strip())
    return result


# CODE TABLE

def read_codes(folder):
    """Table of (pvt, acq, trk, frequency in Hz) from the sweep and hold runs of a run folder.

    A hold run, read 8 ns after its start, replaces a sweep run of the same code.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise waves.WaveError(f"{folder}: no such run folder")
    found = {}
    for path in sorted(folder.glob("dco_*.txt")):
        match = SWEEP_FILE.fullmatch(path.name)
        if match is None:
            continue
        time, value = differential(read_wave(path))
        found[tuple(int(field) for field in match.groups())] = code_frequency(time, value)
    for path in sorted(folder.glob("dco_hold_*.txt")):
        match = HOLD_FILE.fullmatch(path.name)
        if match is None:
            continue
        found[tuple(int(field) for field in match.groups())] = check_frequency(read_wave(path))
    if not found:
        raise waves.WaveError(f"{folder}: no code files")
    return [code + (frequency,) for code, frequency in sorted(found.items())]


def sweep(table, bank, codes=None, pvt=PVT_MID, acq=ACQ_MID, trk=TRK_MID):
    """Frequencies of one bank's codes with the other two banks held, as a dict by code."""
    column = {"pvt": 0, "acq": 1, "trk": 2}[bank]
    codes = codes if codes is not None else (TRK_CODES if bank == "trk" else BANK_CODES)
    held = {"pvt": pvt, "acq": acq, "trk": trk}
    found = {}
    for row in table:
        if all(row[index] == held[name] for index, name in enumerate(("pvt", "acq", "trk")) if index != column):
            found[row[column]] = row[3]
    missing = [code for code in codes if code not in found]
    if missing:
        raise waves.WaveError(f"{bank} sweep lacks codes {missing}")
    return {code: found[code] for code in codes}


def largest_step(frequencies, transitions=BOUNDING_STEPS):
    """Largest frequency change over the given code transitions, either sign, and where."""
    steps = {}
    for low, high in transitions:
        if low not in frequencies or high not in frequencies:
            raise waves.WaveError(f"no frequency for the step {low} to {high}")
        steps[(low, high)] = frequencies[high] - frequencies[low]
    where, step = worst(steps)
    return abs(step), where


def span(frequencies):
    codes = sorted(frequencies)
    return float(frequencies[codes[-1]] - frequencies[codes[0]])


def in_tracking_units(step, trk):
    """A frequency step over the tracking bank's mean unit, from its sweep by code."""
    unit = span(trk) / TRK_UNITS
    if not unit > 0:
        raise waves.WaveError(f"the tracking bank does not raise the frequency ({unit:.3g} Hz a unit)")
    return step / unit


def lookup(table, pvt, acq, trk):
    for row in table:
        if row[:3] == (pvt, acq, trk):
            return row[3]
    raise waves.WaveError(f"no run at pvt {pvt}, acq {acq}, trk {trk}")


def write_codes(path, table):
    lines = ["pvt acq trk frequency_ghz"]
    for pvt, acq, trk, frequency in sorted(table):
        lines.append(f"{pvt} {acq} {trk} {frequency / 1e9:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_written_codes(path):
    """Read a table written by write_codes back as (pvt, acq, trk, frequency in Hz)."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such code table")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["pvt", "acq", "trk", "frequency_ghz"]:
        raise waves.WaveError(f"{path}: not a code table")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            pvt, acq, trk = (int(field) for field in fields[:3])
            frequency = float(fields[3]) * 1e9
        except (ValueError, IndexError):
            raise waves.WaveError(f"{path}:{number}: unreadable row") from None
        if len(fields) != 4:
            raise waves.WaveError(f"{path}:{number}: {len(fields)} fields")
        table.append((pvt, acq, trk, frequency))
    return table


# FIGURES

def figures(folder, cell_text):
    """Every figure of the DCO bench from one run folder, as an ordered dict, with notes."""
    folder = Path(folder)
    table = read_codes(folder)
    pvt = sweep(table, "pvt")
    acq = sweep(table, "acq")
    trk = sweep(table, "trk")
    pvt_step, pvt_where = largest_step(pvt)
    acq_step, acq_where = largest_step(acq)
    unit = span(trk) / TRK_UNITS

    mid = read_wave(folder / ("dco_hold_%d_%d_%d.txt" % (PVT_MID, ACQ_MID, TRK_MID)))
    time, value = differential(mid)

    errors, times = settling_figures(folder, unit)
    settle_name, settle_units = worst(errors)

    ports, devices = subcircuit(cell_text)
    stress = {"vgs": (0.0, ""), "vds": (0.0, "")}
    runs = sorted(folder.glob("dco_hold_*.txt")) + sorted(folder.glob("dco_step_*.txt"))
    if len(runs) != 7 + len(STEPS):
        raise waves.WaveError(f"{folder}: {len(runs)} hold and step runs, expected {7 + len(STEPS)}")
    for path in runs:
        found = device_voltages(ports, devices, read_wave(path), path.stem)
        for key in stress:
            if found[key][0] > stress[key][0]:
                stress[key] = found[key]

    drift = 0.0
    for path in sorted(folder.glob("dco_*.txt")):
        if SWEEP_FILE.fullmatch(path.name):
            drift = max(drift, abs(frequency_drift(*differential(read_wave(path)))))

    margin = margin_figures(folder)

    result = {
        "fmin_ghz": lookup(table, 0, 0, 0) / 1e9,
        "fmax_ghz": lookup(table, TOP, 2**ACQ_BITS - 1, TRK_UNITS) / 1e9,
        "f_mid_ghz": lookup(table, PVT_MID, ACQ_MID, TRK_MID) / 1e9,
        "acq_span_per_pvt_step": span(acq) / pvt_step,
        "track_span_per_acq_step": span(trk) / acq_step,
        "pvt_step_mhz": span(pvt) / (2**PVT_BITS - 1) / 1e6,
        "acq_step_mhz": span(acq) / (2**ACQ_BITS - 1) / 1e6,
        "trk_unit_mhz": unit / 1e6,
        "pvt_step_max_mhz": pvt_step / 1e6,
        "acq_step_max_mhz": acq_step / 1e6,
        "acq_step_max_units": in_tracking_units(acq_step, trk),
        "amplitude_v": amplitude(time, value),
        "startup_ns": startup_time(time, value) * 1e9,
        "settle_units": abs(settle_units),
        "settle_ns": max(times.values()) * 1e9,
        "vgs_max_v": stress["vgs"][0],
        "vds_max_v": stress["vds"][0],
        "drift_mhz": drift / 1e6,
        **margin,
    }
    for name, error in errors.items():
        result[f"settle_{name}_units"] = error
    for name, number in result.items():
        waves.finite(number, name)
    notes = [
        f"largest pvt step at {pvt_where[0]} to {pvt_where[1]}, largest acq step at {acq_where[0]} to {acq_where[1]}",
        f"worst settling: {settle_name}",
        f"largest vgs on {stress['vgs'][1]}, largest vds on {stress['vds'][1]}",
    ]
    return result, table, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    cells = Path(folder) / CELLS_FILE
    try:
        if not cells.is_file():
            raise waves.WaveError(f"{cells}: no cell netlist in the run folder")
        result, table, notes = figures(folder, cells.read_text())
    except waves.WaveError as error:
        print(f"dco: {error}", file=sys.stderr)
        return 1
    write_codes(Path(folder) / CODES_FILE, table)
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
