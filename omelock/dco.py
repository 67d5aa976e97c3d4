"""DCO bench measurements: tuning per bank, amplitude, start-up and device voltage."""

import os
import re
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

from omelock import waves

CODE_FILE = re.compile(r"dco_(\d+)_(\d+)_(\d+)\.txt")
STARTUP_FILE = "dco_startup.txt"
CODES_FILE = "dco_codes.txt"

# BANKS
PVT_BITS = 5
ACQ_BITS = 5
TRK_UNITS = 16
PVT_MID = 16
ACQ_MID = 16
TRK_MID = 8
# Every TRK unit is the same device, so the bench runs every fourth code of the thermometer.
TRK_CODES = (0, 4, 8, 12, 16)

# TIMING
# The sweep runs start from a kick near their final amplitude and settle within 0.7 ns,
# so frequency is taken after SETTLE. The start-up run starts from a small kick at t = 0.
SETTLE = 0.7e-9
AMPLITUDE_WINDOW = 1e-9
STARTUP_FRACTION = 0.9
SETTLED = 0.02
MIN_EDGES = 4

# DEVICES
# Terminal groups of the DCO devices whose nodes the bench writes. Ground is 0 V.
DEVICES = {
    "pair": ("v(outp)", "v(outn)", "v(xdut.tail)", "0"),
    "tail": ("v(xdut.tail)", "v(itail)", "0"),
    "pvt switch": ("v(xdut.pvta4)", "v(pvt4)", "v(xdut.pvtb4)", "0"),
    "acq switch": ("v(xdut.acqa4)", "v(acq4)", "v(xdut.acqb4)", "0"),
    "trk varactor outp": ("v(trk0)", "v(xdut.trka0)", "0"),
    "trk varactor outn": ("v(trk0)", "v(xdut.trkb0)", "0"),
    "bias inverter": ("v(vdd)", "0"),
}


def differential(data):
    for name in ("v(outp)", "v(outn)"):
        if name not in data:
            raise waves.WaveError(f"no {name} in the waveform")
    return data["time"], data["v(outp)"] - data["v(outn)"]


def code_frequency(time, value, settle=SETTLE):
    """Mean frequency of the rising zero crossings of value after settle."""
    edges = waves.crossings(time, value, 0.0, "rise")
    edges = edges[edges >= settle]
    if edges.size < MIN_EDGES:
        raise waves.WaveError(f"{edges.size} rising edges after {settle:g} s, need {MIN_EDGES}")
    return waves.frequency(edges)


def frequency_drift(time, value, settle=SETTLE):
    """Change of frequency between the first and second half of the measuring window."""
    edges = waves.crossings(time, value, 0.0, "rise")
    edges = edges[edges >= settle]
    half = edges.size // 2
    if half < 2:
        raise waves.WaveError("too few edges to split the window")
    return waves.frequency(edges[half:]) - waves.frequency(edges[: half + 1])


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


def device_vmax(data):
    """Largest voltage between any two terminals of the listed devices."""
    largest = 0.0
    zero = np.zeros_like(data["time"])
    for device, nodes in DEVICES.items():
        for first, second in combinations(nodes, 2):
            try:
                a = zero if first == "0" else data[first]
                b = zero if second == "0" else data[second]
            except KeyError as missing:
                raise waves.WaveError(f"{device}: no {missing} in the waveform") from None
            largest = max(largest, float(np.max(np.abs(a - b))))
    return largest


def read_codes(folder):
    """Table of (pvt, acq, trk, frequency in Hz) from every code file in the run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise waves.WaveError(f"{folder}: no such run folder")
    table = []
    for path in sorted(folder.glob("dco_*_*_*.txt")):
        match = CODE_FILE.fullmatch(path.name)
        if match is None:
            continue
        data = waves.read_wrdata(path)
        time, value = differential(data)
        pvt, acq, trk = (int(field) for field in match.groups())
        table.append((pvt, acq, trk, code_frequency(time, value)))
    if not table:
        raise waves.WaveError(f"{folder}: no code files")
    return table


def sweep(table, bank, pvt=PVT_MID, acq=ACQ_MID, trk=TRK_MID):
    """Frequencies of one bank's sweep with the other two banks held, indexed by code."""
    column = {"pvt": 0, "acq": 1, "trk": 2}[bank]
    held = {"pvt": pvt, "acq": acq, "trk": trk}
    found = {}
    for row in table:
        if all(row[index] == held[name] for index, name in enumerate(("pvt", "acq", "trk")) if index != column):
            found[row[column]] = row[3]
    codes = {"pvt": range(2**PVT_BITS), "acq": range(2**ACQ_BITS), "trk": TRK_CODES}[bank]
    missing = [code for code in codes if code not in found]
    if missing:
        raise waves.WaveError(f"{bank} sweep lacks codes {missing}")
    return np.array([found[code] for code in codes])


def largest_step(frequencies):
    """Largest frequency change between neighbouring codes, either sign."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2:
        raise waves.WaveError("a sweep needs two codes")
    return float(np.max(np.abs(np.diff(frequencies))))


def span(frequencies):
    return float(frequencies[-1] - frequencies[0])


def mean_step(frequencies, codes):
    return span(frequencies) / codes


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


def figures(folder):
    """Every figure of the DCO bench from one run folder, as an ordered dict."""
    folder = Path(folder)
    table = read_codes(folder)
    pvt = sweep(table, "pvt")
    acq = sweep(table, "acq")
    trk = sweep(table, "trk")

    startup = waves.read_wrdata(folder / STARTUP_FILE)
    time, value = differential(startup)

    vmax = 0.0
    drift = 0.0
    steps = []
    for path in sorted(folder.glob("dco_*_*_*.txt")):
        if CODE_FILE.fullmatch(path.name) is None:
            continue
        data = waves.read_wrdata(path)
        vmax = max(vmax, device_vmax(data))
        code_time, code_value = differential(data)
        drift = max(drift, abs(frequency_drift(code_time, code_value)))
        steps.append(code_time.size - 1)

    result = {
        "fmin_ghz": lookup(table, 0, 0, 0) / 1e9,
        "fmax_ghz": lookup(table, 2**PVT_BITS - 1, 2**ACQ_BITS - 1, TRK_UNITS) / 1e9,
        "f_mid_ghz": lookup(table, PVT_MID, ACQ_MID, TRK_MID) / 1e9,
        "acq_span_per_pvt_step": span(acq) / largest_step(pvt),
        "track_span_per_acq_step": span(trk) / largest_step(acq),
        "pvt_step_mhz": mean_step(pvt, 2**PVT_BITS - 1) / 1e6,
        "acq_step_mhz": mean_step(acq, 2**ACQ_BITS - 1) / 1e6,
        "trk_unit_mhz": mean_step(trk, TRK_UNITS) / 1e6,
        "pvt_step_max_mhz": largest_step(pvt) / 1e6,
        "acq_step_max_mhz": largest_step(acq) / 1e6,
        "amplitude_v": amplitude(time, value),
        "startup_ns": startup_time(time, value) * 1e9,
        "vmax_v": vmax,
        "drift_mhz": drift / 1e6,
    }
    for name, number in result.items():
        waves.finite(number, name)
    return result, table, steps


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result, table, steps = figures(folder)
    except waves.WaveError as error:
        print(f"dco: {error}", file=sys.stderr)
        return 1
    write_codes(Path(folder) / CODES_FILE, table)
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    print(f"cost: {len(steps)} code runs, median {int(np.median(steps))} time steps a code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
