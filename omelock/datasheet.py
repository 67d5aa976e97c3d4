import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from PIL import Image

from omelock import loop, plant, waves
from omelock.model import blocks, estimate, noise

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("omelock", "dco")   # signoff/NAME.toml, whose run leaves NAME/spec/
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([a-z0-9_]+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
NOTE = re.compile(r"^[a-z0-9_]+: ")
DPI = 100
PALETTE = 64                   # colours of the saved pictures, which keeps each to a few tens of kB
MID = (blocks.PVT_MID, blocks.ACQ_MID, blocks.TRK_MID)
JITTER_SOURCES = ("dco", "tdc", "trk", "ref", "div30", "div2", "c2c")
SOURCE_NAMES = {"dco": "DCO", "tdc": "TDC quantisation", "trk": "tracking quantisation", "ref": "reference",
                "div30": "div30", "div2": "div2", "c2c": "c2c"}
JITTER_TOLERANCE = 0.01        # relative, against the model bench's printed jitter by source


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing or cannot be read."""


# RUN FILES
def read_values(path):
    """Rows of a sign-off values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values.csv, so there is no sign-off run to report")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not finite")
            rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_figures(path):
    """Figures printed as `name = number` in a bench log; notes (`name: text`) are skipped."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such bench log")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line and not NOTE.match(line):
            raise DatasheetError(f"{path}:{number}: unparsed line {line!r}")
    return figures


def read_notes(path, prefix):
    """Notes a bench printed as `prefix: text`, in order."""
    return [line.strip()[len(prefix) + 2:] for line in Path(path).read_text().splitlines()
            if line.strip().startswith(f"{prefix}: ")]


def need(figures, names, origin):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{origin}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def read_codes(path):
    """Frequency in GHz by (pvt, acq, trk) from the DCO bench's dco_codes.txt."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no DCO code table")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["pvt", "acq", "trk", "frequency_ghz"]:
        raise DatasheetError(f"{path}: not a DCO code table")
    codes = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            pvt, acq, trk = (int(field) for field in fields[:3])
            codes[(pvt, acq, trk)] = float(fields[3])
        except (ValueError, IndexError):
            raise DatasheetError(f"{path}:{number}: unparsed line {line!r}") from None
    if not codes:
        raise DatasheetError(f"{path}: no codes")
    return codes


# GIT AND CONFIGURATION
def git(repo, *arguments):
    result = subprocess.run(["git", "-C", str(repo), *arguments], capture_output=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {repo}: {result.stderr.decode().strip()}")
    return result.stdout


def run_commit(out, inputs, commit=None):
    """Repository and commit of the run, with every tracked input of the run checked against it.

    The repository is the one that holds the output folder, else the project's own. A run whose
    inputs differ from the commit's files is refused, because the datasheet would name the wrong run.
    """
    try:
        repo = Path(git(out, "rev-parse", "--show-toplevel").decode().strip())
    except DatasheetError:
        if commit is None:
            raise DatasheetError(f"{out} lies in no git repository: name the run's commit with --commit") from None
        repo = ROOT
    full = git(repo, "rev-parse", "--verify", f"{commit or 'HEAD'}^{{commit}}").decode().strip()
    tracked = set(git(repo, "ls-tree", "-r", "--name-only", full).decode().splitlines())
    for path, digest in sorted(inputs.items()):
        if path not in tracked:
            continue
        if hashlib.sha256(git(repo, "show", f"{full}:{path}")).hexdigest() != digest:
            raise DatasheetError(f"{path} of the run differs from commit {full[:7]}: "
                                 "name the run's commit with --commit")
    return repo, full


def read_config(repo, commit, name):
    """A sign-off configuration at the commit, with its included limits merged in."""
    def load(path):
        try:
            return tomllib.loads(git(repo, "show", f"{commit}:{path}").decode())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path} at {commit[:7]}: {error}") from None

    config = load(f"signoff/{name}.toml")
    merged = dict(config)
    if "include" in config:
        limits = load(config["include"])
        for key in ("corner", "spec"):
            merged[key] = limits.get(key, []) + config.get(key, [])
    if not merged.get("corner"):
        raise DatasheetError(f"signoff/{name}.toml at {commit[:7]}: no corners")
    return merged


def read_pending(repo, commit):
    text = git(repo, "show", f"{commit}:signoff/pending").decode()
    return {line.split()[0] for line in text.splitlines() if line.strip()}


# ROWS
@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list
    statistic: str = ""


def rows_of(config_name, config):
    names = [corner["name"] for corner in config["corner"]]
    found = []
    for spec in config.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{config_name}: row {spec.get('name')} has no limit")
        found.append(Row(config_name, spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                         spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)),
                         list(spec.get("corners", names)),
                         spec.get("statistic", "") if spec.get("samples") else ""))
    return found


def margin(row, value):
    """Distance to the nearest limit in the row's unit, positive where the value meets the row."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def worst(row, values):
    """(where, value, margin) with the least margin over values given as (where, value)."""
    if not values:
        return None
    return min(((where, value, margin(row, value)) for where, value in values), key=lambda item: item[2])


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    return f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"


def number(value):
    return f"{value:.4g}"


def save(figure, path):
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(PALETTE).save(path, optimize=True)


# BENCH LOGS
# signoff leaves a row out of values.csv at every corner once one of its runs gives no value. Such a
# row is read from its bench's own log at each corner instead, so that a corner that was measured
# shows its figure and one that failed says why.
REASONS = (
    ("no FDIV edge within a FREF period", "no FDIV edge after realignment"),
    ("the div30 run at this corner gave no realigned FDIV edge", "no realigned FDIV edge in the model bench's div30 run"),
    ("no bandwidth or peaking after gain normalisation", "no cold start settled, so no gain normalisation"),
)


@dataclass
class Logged:
    value: float | None    # the figure the bench printed at that corner
    reason: str = ""       # why there is none


def logged_figure(spec, row, corner):
    """The row's figure at one corner from its bench's command.log, or the reason it has none."""
    bench_name, figure_name = row.figure.split(".", 1)
    log = spec / bench_name / corner / "command.log"
    if not log.is_file():
        return Logged(None, "not run")
    try:
        figures = read_figures(log)
    except DatasheetError:
        figures = None
    if figures and figure_name in figures:
        return Logged(figures[figure_name])
    text = log.read_text()
    for pattern, reason in REASONS:
        if pattern in text:
            return Logged(None, f"fails: {reason}")
    if figures is None:
        return Logged(None, "fails: the bench log holds lines that are not figures")
    return Logged(None, "fails: no figure printed")


def logged_statistic(row, samples):
    """mean +-3 sigma of the samples that printed a figure, for a 3sigma row that signoff left out."""
    if row.statistic != "3sigma":
        raise DatasheetError(f"{row.name}: no reading of statistic {row.statistic!r} from the samples")
    values, failed = samples
    if len(values) < 2:
        raise DatasheetError(f"{row.name}: fewer than two samples printed a figure")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma, len(values), len(failed)


def missed_text(figure, unit, detail=""):
    return f"missed ({figure}{' ' + unit if unit else ''}{', ' + detail if detail else ''})"


def logged_cells(row, readings, unit):
    """Cell texts and status of a row read from the bench logs: met figures as numbers, missed ones
    as missed with the figure, and failed corners with their reason."""
    cells, found, failures = {}, [], []
    for corner, reading in readings.items():
        if isinstance(reading, tuple):
            low, high, count, failed = reading
            found += [(corner, low), (corner, high)]
            span = f"{number(low)} to {number(high)}"
            detail = f"{count} samples" + (f", {failed} without a figure" if failed else "")
            met = min(margin(row, low), margin(row, high)) >= 0
            cells[corner] = f"{span} ({detail})" if met else missed_text(span, unit, detail)
        elif reading.value is None:
            cells[corner] = reading.reason
            if reading.reason.startswith("fails"):
                failures.append(corner)
        else:
            found.append((corner, reading.value))
            met = margin(row, reading.value) >= 0
            cells[corner] = number(reading.value) if met else missed_text(number(reading.value), unit)
    return cells, found, failures


# SOURCES
def extracted_cells(config, inputs):
    """Cells simulated from their extracted netlist in the run: a layout and an extracted netlist
    in the configuration, and that netlist among the run's inputs."""
    variables = config.get("vars", {})
    found = set()
    for cell in config.get("cell", []):
        netlist = cell.get("extracted")
        if not cell.get("layout") or not netlist:
            continue
        if netlist.startswith("$"):
            netlist = variables.get(netlist[1:], "")
        if netlist.replace("{cell}", cell["name"]) in inputs:
            found.add(cell["name"])
    return found


def netlist_source(config, bench_name, extracted):
    bench = next((item for item in config.get("bench", []) if item["name"] == bench_name), None)
    if bench is None:
        return None
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if not cells:
        return "RTL"
    chosen = sorted(set(cells) & extracted)
    if chosen:
        return "extracted " + ", ".join(name.upper() if name == "dco" else name for name in chosen)
    return "schematic"


def row_source(row, config, extracted):
    """Where the row's figures come from: model, schematic, extracted layout or RTL."""
    bench_name = row.figure.split(".")[0]
    netlist = netlist_source(config, bench_name, extracted)
    if netlist is None:
        return "not built"
    if bench_name == "model":
        return f"model, fitted to {netlist} runs"
    if row.figure == "loop.model_error_pct":
        return f"model against {netlist}"
    if row.figure == "loop.locked":
        return f"{netlist}, and the settling run fitted to it"
    if netlist == "RTL":
        return "RTL in Icarus around the model"
    return netlist


def status(row, values, pending, failures=()):
    """met or missed over the values given as (where, value), the corners whose run failed, and the
    corners the row lacks."""
    seen = {corner_of(where) for where, _ in values} | set(failures)
    absent = [corner for corner in row.corners if corner not in seen]
    if not values and not failures:
        text = "not measured"
    else:
        parts = []
        if values:
            parts.append("met" if worst(row, values)[2] >= 0 else "missed")
        if failures:
            parts.append(f"fails at {', '.join(failures)}")
        text = ", ".join(parts)
        if absent:
            text += f", not measured at {', '.join(absent)}"
    if row.stretch:
        text = f"stretch, {text}, gates nothing"
    if f"{row.config}:spec:{row.name}" in pending:
        text += " (pending)"
    return text


def results_table(rows, values, corners, sources, pending, remarks=None, logged=None):
    """Markdown table of every row at every corner, with its limit, worst margin and status.

    remarks holds a word to print after a row's value at a corner, keyed by (row name, corner).
    logged holds, keyed by (configuration, row name), the readings of the bench logs by corner for
    rows that values.csv leaves out.
    """
    remarks = remarks or {}
    logged = logged or {}
    head = ["Row", "Unit", "Limit", *corners, "Worst margin", "Source", "Status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        found = [(where, value) for name, where, value in values.get(row.config, []) if name == row.name]
        qualifiers = sorted({where[len(corner_of(where)):].strip(" ,") for where, _ in found} - {""})
        label = f"`{row.name}`" + (f" ({'; '.join(qualifiers)})" if qualifiers else "")
        failures = []
        if not found and (row.config, row.name) in logged:
            texts, found, failures = logged_cells(row, logged[row.config, row.name], row.unit)
            cells = [texts.get(corner, "") for corner in corners]
        else:
            cells = []
            for corner in corners:
                here = sorted(value for where, value in found if corner_of(where) == corner)
                text = " to ".join(number(value) for value in here[::max(len(here) - 1, 1)])
                if not here and corner in row.corners:
                    text = "not measured"
                cells.append(f"{text} ({remarks[row.name, corner]})" if here and (row.name, corner) in remarks
                             else text)
        least = worst(row, found)
        worst_text = f"{least[2]:+.4g} at {corner_of(least[0])}" if least else ""
        lines.append("| " + " | ".join([label, row.unit, limit_text(row), *cells, worst_text,
                                        sources[row.config, row.name], status(row, found, pending, failures)])
                     + " |")
    return "\n".join(lines)


# DCO TUNING
def bank_curves(codes):
    """Frequency against each bank's code, the other banks at mid-code."""
    pvt = sorted((p, f) for (p, a, t), f in codes.items() if (a, t) == MID[1:])
    acq = sorted((a, f) for (p, a, t), f in codes.items() if (p, t) == (MID[0], MID[2]))
    trk = sorted((t, f) for (p, a, t), f in codes.items() if (p, a) == MID[:2])
    curves = {"PVT": pvt, "ACQ": acq, "TRK": trk}
    for bank, points in curves.items():
        if len(points) < 2:
            raise DatasheetError(f"the DCO code table has {len(points)} points on the {bank} bank")
    return curves


def plot_tuning(tables, fits, path):
    figure = Figure(figsize=(9, 3.4))
    axes = figure.subplots(1, 3)
    tops = {"PVT": 1 << plant.PVT_BITS, "ACQ": 1 << plant.ACQ_BITS, "TRK": plant.TRK_UNITS + 1}
    for corner, codes in tables.items():
        curves = bank_curves(codes)
        dco = plant.Dco(fits[corner])
        for axis, (bank, points) in zip(axes, curves.items()):
            code, frequency = np.array(points).T
            line, = axis.plot(code, frequency, "o-", markersize=3, label=f"{corner}, DCO bench")
            everything = np.arange(tops[bank])
            model = [dco.frequency_hz(*[value if index == list(curves).index(bank) else MID[index]
                                        for index in range(3)]) / 1e9 for value in everything]
            axis.plot(everything, model, ":", color=line.get_color(), linewidth=1)
    for axis, bank in zip(axes, ("PVT", "ACQ", "TRK")):
        axis.set_xlabel(f"{bank} code")
        axis.grid(alpha=0.3)
    axes[0].axhspan(7.32, 7.68, color="0.85", zorder=0)
    axes[0].set_ylabel("DCO frequency (GHz)")
    axes[0].plot([], [], "k:", linewidth=1, label="model fit")
    axes[0].legend(fontsize=7)
    save(figure, path)


# LOCK TRANSIENT
def settling_trace(path, vdd):
    """Reference edge times, FDIV - FREF at the TDC pins, and TRK in the middle of each cycle."""
    try:
        data = waves.read_wrdata(path)
    except waves.WaveError as error:
        raise DatasheetError(str(error)) from None
    for name in ("v(fref)", "v(fdiv)", "v(trk_count)"):
        if name not in data:
            raise DatasheetError(f"{path}: no {name}")
    fref, fdiv = loop.edge_table(data, vdd, ["v(fref)", "v(fdiv)"])
    if fref.size < 2 or fdiv.size < 2:
        raise DatasheetError(f"{path}: too few FREF or FDIV edges")
    errors = loop.pair_edges(fref, fdiv)
    middle = fref + np.median(np.diff(fref)) / 2
    trk = np.interp(middle, data["time"], data["v(trk_count)"])
    return fref, errors, trk


def plot_lock(settling, transistor, path):
    figure = Figure(figsize=(9, 4.6))
    grid = figure.add_gridspec(2, 2, width_ratios=(2.2, 1), height_ratios=(2, 1))
    error_axis = figure.add_subplot(grid[0, 0])
    trk_axis = figure.add_subplot(grid[1, 0], sharex=error_axis)
    cycle_axis = figure.add_subplot(grid[:, 1])
    for corner, (time, error, trk, offset, lock_us) in settling.items():
        line, = error_axis.plot(time * 1e6, error * 1e12 - offset, ".-", markersize=2, linewidth=0.8,
                                label=corner)
        trk_axis.plot(time * 1e6, trk, "-", drawstyle="steps-post", color=line.get_color(), linewidth=0.8)
        error_axis.axvline(lock_us, color=line.get_color(), linestyle="--", linewidth=0.8)
    for corner, (errors, offset) in transistor.items():
        cycle_axis.plot(np.arange(len(errors)), np.array(errors) - offset, "o-", markersize=3, label=corner)
    error_axis.axhspan(-5, 5, color="0.85", zorder=0)
    for axis in (error_axis, cycle_axis):
        axis.grid(alpha=0.3)
    error_axis.set_ylabel("FDIV - FREF less offset (ps)")
    error_axis.set_title("Settling run", fontsize=9)
    error_axis.legend(fontsize=7)
    trk_axis.set_ylabel("TRK")
    trk_axis.set_xlabel("time (us)")
    trk_axis.grid(alpha=0.3)
    cycle_axis.set_title("Ten cycles on transistors", fontsize=9)
    cycle_axis.set_xlabel("tracked cycle")
    cycle_axis.set_ylabel("FDIV - FREF less offset (ps)")
    cycle_axis.legend(fontsize=7)
    save(figure, path)


# PHASE NOISE
def noise_spectrum_file(path):
    """Frequency and one-sided PSD of the differential tank current, as the model bench reads it."""
    data = waves.read_wrdata(path)
    if "onoise_spectrum" not in data:
        raise DatasheetError(f"{path}: no noise spectrum")
    return data[list(data)[0]], data["onoise_spectrum"] ** 2 / 4


def phase_noise(folder):
    """Offsets and one-sided S_phi at the 3.75 GHz output by source, from the model bench's files.

    The spectra are the model's own, from its parameter file and the kick and .noise runs it left,
    so each integrates to the jitter that the bench printed.
    """
    params = plant.Parameters.load(folder / estimate.PARAMETER_FILE)
    corner = blocks.Corner(params.corner, 0.0, Path(), Path(), folder)
    try:
        kicks = blocks.kick_times(blocks.code_rising(corner, *MID))
        runs = {"kicks": (waves.read_wrdata(folder / "kicks.txt"), kicks),
                "coil": noise_spectrum_file(folder / "coil.txt"),
                "bias": [noise_spectrum_file(folder / f"bias{index}.txt") for index in range(estimate.NOISE_PHASES)]}
    except (waves.WaveError, blocks.BlockError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    offsets, spectra = estimate.jitter_spectra(params, runs)
    f_out = params.f_target_hz / 2
    jitter = {name: noise.integrated_jitter(offsets, density, f_out) for name, density in spectra.items()}
    return offsets, spectra, jitter


def check_jitter(jitter, printed, origin):
    for name, value in jitter.items():
        bench = printed[f"jitter_{name}_ps"] * 1e-12
        if not math.isclose(value, bench, rel_tol=JITTER_TOLERANCE, abs_tol=1e-16):
            raise DatasheetError(f"{origin}: {name} integrates to {value * 1e12:.4g} ps against the "
                                 f"{bench * 1e12:.4g} ps the model bench printed")


def plot_noise(spectra, path):
    figure = Figure(figsize=(9.5, 3.4))
    axes = figure.subplots(1, len(spectra) + 1, sharey=True, gridspec_kw={"width_ratios": [3] * len(spectra) + [1.3]})
    for axis, (corner, (offsets, densities, _)) in zip(axes, spectra.items()):
        for name in JITTER_SOURCES:
            axis.semilogx(offsets, 10 * np.log10(densities[name] / 2), linewidth=1, label=SOURCE_NAMES[name])
        total = sum(densities.values())
        axis.semilogx(offsets, 10 * np.log10(total / 2), "k", linewidth=1.5, label="total")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_ylim(-170, -100)
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("L(f) at 3.75 GHz (dBc/Hz)")
    axes[-1].axis("off")
    axes[-1].legend(*axes[0].get_legend_handles_labels(), fontsize=7, loc="center left")
    save(figure, path)


# I/Q SPACING
def iq_samples(folder, corner):
    """iq_spacing_deg of every mismatch sample of one corner, from the samples' post.log, and the
    names of the samples whose measurement printed its own reason instead of a figure."""
    samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda item: int(item.name.rsplit("_", 1)[1]))
    if not samples:
        raise DatasheetError(f"{folder}: no mismatch samples at {corner}")
    values, failed = [], []
    for sample in samples:
        log = sample / "post.log"
        figures = read_figures(log)
        if "iq_spacing_deg" not in figures and read_notes(log, "quadrature"):
            failed.append(sample.name)
            continue
        values.append(need(figures, ["iq_spacing_deg"], log)[0])
    if not values:
        raise DatasheetError(f"{folder}: no mismatch sample at {corner} printed a figure")
    return values, failed


def plot_iq(samples, bounds, row, path):
    figure = Figure(figsize=(9, 2.8))
    axes = np.atleast_1d(figure.subplots(1, len(samples), sharex=True, sharey=True))
    edges = np.arange(math.floor(min(min(values) for values, _ in samples.values())) - 1,
                      math.ceil(max(max(values) for values, _ in samples.values())) + 2, 1.0)
    for axis, (corner, (values, failed)) in zip(axes, samples.items()):
        axis.hist(values, bins=edges, color="tab:blue", alpha=0.8)
        axis.axvspan(row.low, row.high, color="0.85", zorder=0)
        for bound in bounds.get(corner, []):
            axis.axvline(bound, color="tab:red", linestyle="--", linewidth=1)
        title = f"{corner}, {len(values)} samples"
        if failed:
            title += f", {len(failed)} without a figure"
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("I/Q spacing (deg)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("samples")
    save(figure, path)


# DOCUMENT
# Faults that stand in the pending list under a key of the project's own and that an IP user must
# know about, because no row of the table shows them, and the sentence that says so.
USER_FAULTS = {
    "crossings_c2c_ss_cold": "At ss, 1.14 V and -40 C the lane buffers give no clock (listed).",
}


def fault_text(pending):
    lines = [text for key, text in USER_FAULTS.items() if key in pending]
    return "\n" + " ".join(lines) + "\n" if lines else ""


def corner_table(config):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) |", "|---|---|---|---|"]
    for corner in config["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} |")
    return "\n".join(lines)


def definitions_table(rows):
    lines = ["| Row | Definition |", "|---|---|"]
    lines += [f"| `{row.name}` | {row.about} |" for row in rows]
    return "\n".join(lines)


def jitter_table(spectra):
    corners = list(spectra)
    lines = ["| Source | " + " | ".join(f"{corner} (ps)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name in JITTER_SOURCES:
        lines.append(f"| {SOURCE_NAMES[name]} | "
                     + " | ".join(f"{spectra[corner][2][name] * 1e12:.3f}" for corner in corners) + " |")
    totals = [math.sqrt(sum(value ** 2 for value in spectra[corner][2].values())) * 1e12 for corner in corners]
    lines.append("| total (rss) | " + " | ".join(f"{value:.3f}" for value in totals) + " |")
    return "\n".join(lines)


def document(run, tables):
    commit = run["commit"][:7]
    named = f"commit {commit}"
    dco = run["dco_source"]
    return f"""Generated by `make datasheet` (omelock/datasheet.py) from the sign-off run of {named}, output files dated {run['date']} UTC. Change the generator, not this file.

# Omelock datasheet

Omelock is a quadrature clock IP for a four-lane 15 Gb/s receiver on IHP SG13G2 1.2 V CMOS. An LC DCO locks at 7.5 GHz to a 125 MHz reference, a CML divide-by-two makes 3.75 GHz I and Q clocks, and CML-to-CMOS buffers drive the lanes' samplers. A vernier TDC compares the divided clock (FDIV) with the reference (FREF), and logic on FREF steps the DCO's PVT, acquisition and tracking banks.

Every figure here comes from the `signoff run` of {named} on {run['configs']}, unless its section says otherwise. Each figure names its source:
- extracted DCO: transistors, with the DCO core as drawn and extracted and every other block as its schematic
- schematic: transistors, every block as its schematic with junction areas and estimated wire loads
- model: the phase-domain model, fitted at each corner to transistor runs of the same corner in the same run
- RTL: the logic in Icarus, closed around the model

{tables['corners']}
{tables['crossings']}
## Specification rows

The margin is the distance to the nearest limit in the row's unit, positive where the row is met, and the worst margin is the least over the corners. A row marked pending stands in the project's pending list (`signoff/pending`) with its reason. Where one corner of a row gave no figure, signoff reports none for that row, and the row is read from its bench's own log at each corner of the same run instead. A missed figure then reads "missed" with the figure, and a corner whose run gave no figure reads "fails" with the reason the bench printed. A 3-sigma row is read from the mismatch samples that printed a figure, as mean +-3 sigma. A row with no figure and no such reason was not measured in this run.

{tables['results']}

{tables['definitions']}

## DCO tuning

![DCO frequency against each bank's code](datasheet/dco_tuning.png)

Frequency against each bank's code, with the other banks at PVT {MID[0]}, ACQ {MID[1]} and TRK {MID[2]}. The points are the DCO bench's runs at each corner in the sign-off run of {named} ({dco}). The bench runs only the codes its rows need, so the points are not evenly spaced. The dotted lines are the model's tank fit at every code, from the model bench's own code runs of the same corner, and the grey band is the specification's range of 7.32 to 7.68 GHz.

## Lock transient

![FDIV - FREF and TRK in the loop bench](datasheet/lock_transient.png)

The left panels show the loop bench's settling run at each corner in the sign-off run of {named}, in which the DCO and dividers are behavioural and fitted to {dco} runs at that corner, the TDC is the transistor cell and the logic is co-simulated. The error is FDIV - FREF at the TDC's pins less the TDC's offset as that run drives it, and the dashed lines mark the last rise of the lock output. The right panel shows the ten reference cycles on transistors ({dco}), started in lock with a phase step, less the TDC offset of that run. The grey band is +-5 ps. Cold start and relock are not shown, because they are judged on the model.

## Phase noise

![Phase noise at the 3.75 GHz output by source](datasheet/phase_noise.png)

Phase noise at the 3.75 GHz output by source, from the model bench at each corner in the sign-off run of {named} (model, fitted to {dco} runs). It is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The DCO term comes from the impulse sensitivity function of {blocks.KICKS} charge kicks and .noise at {estimate.NOISE_PHASES} bias points of the cycle. The reference is an assumed typical 125 MHz crystal oscillator, not a measured part. The spectra are put together from that run's parameter files and noise runs with the model's own functions, and each source integrates from 10 kHz to 62.5 MHz to the jitter the model bench printed.

{tables['jitter']}

The model bench printed these notes with its figures (at every corner unless the corners are named):
{tables['notes']}

## I/Q spacing

![I/Q spacing over the mismatch samples](datasheet/iq_spacing.png)

I/Q spacing of every fixed-seed mismatch sample of the divider bench in the sign-off run of {named}, with no trim (schematic: div2, its c2c loads and the bias block). A sample whose measurement printed its reason instead of a figure is counted in the corner's title. The grey band is the specification's 87 to 93 degrees, and the dashed lines are the mean +-3 sigma that the sign-off run printed for the row.

## Layout

![DCO core layout](layout_dco.png)

The DCO core as drawn by layout/dco.py. The picture comes from `make layout-png` on the drawing script of the working tree, not from the sign-off run.
"""


# GENERATOR
def generate(out, doc, commit=None):
    out = Path(out).resolve()
    doc = Path(doc)
    values = {name: read_values(out / name / "spec" / "values.csv") for name in CONFIGS}
    inputs = {}
    dates = []
    for name in CONFIGS:
        report = out / name / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report}: no sign-off report")
        inputs.update(json.loads(report.read_text()).get("inputs", {}))
        dates.append((out / name / "spec" / "values.csv").stat().st_mtime)
    if not inputs:
        raise DatasheetError(f"{out}: the reports list no inputs, so the run's commit cannot be checked")
    repo, full = run_commit(out, inputs, commit)
    configs = {name: read_config(repo, full, name) for name in CONFIGS}
    pending = read_pending(repo, full)
    layout = doc / "layout_dco.png"
    if not layout.is_file():
        raise DatasheetError(f"{layout}: no layout picture (make layout-png)")

    # ROWS
    main = configs["omelock"]
    corners = [corner["name"] for corner in main["corner"]]
    vdd = {corner["name"]: float(corner["vdd"]) for corner in main["corner"]}
    rows, sources = [], {}
    for name in CONFIGS:
        extracted = extracted_cells(configs[name], inputs)
        for row in rows_of(name, configs[name]):
            rows.append(row)
            sources[name, row.name] = row_source(row, configs[name], extracted)
        known = {row.name for row in rows if row.config == name}
        strays = sorted({item[0] for item in values[name]} - known)
        if strays:
            raise DatasheetError(f"{name}: values.csv holds rows the configuration lacks: {', '.join(strays)}")
    by_config = {name: [(row, where, value) for row, where, value, _, _ in values[name]] for name in CONFIGS}
    dco_source = netlist_source(main, "dco", extracted_cells(main, inputs))

    # FIGURES
    spec = out / "omelock" / "spec"
    pictures = doc / "datasheet"
    pictures.mkdir(parents=True, exist_ok=True)
    codes = {corner: read_codes(spec / "dco" / corner / "dco_codes.txt") for corner in corners}
    fits = {corner: plant.Parameters.load(spec / "model" / corner / estimate.PARAMETER_FILE) for corner in corners}
    plot_tuning(codes, fits, pictures / "dco_tuning.png")

    settling, transistor = {}, {}
    for corner in corners:
        folder = spec / "loop" / corner
        figures = read_figures(folder / "command.log")
        offset, lock_us, transistor_offset = need(figures, ["settle_tdc_offset_ps", "settle_lock_us", "tdc_offset_ps"],
                                                  folder / "command.log")
        cycles = need(figures, [f"cycle{index}_error_ps" for index in range(loop.TRANSISTOR_CYCLES)],
                      folder / "command.log")
        settling[corner] = (*settling_trace(folder / "settle.txt", vdd[corner]), offset, lock_us)
        transistor[corner] = (cycles, transistor_offset)
    plot_lock(settling, transistor, pictures / "lock_transient.png")

    # A sequence that never settles prints the length of its run, which the table must not pass off as a time.
    spectra, remarks, notes = {}, {}, {}
    for corner in corners:
        folder = spec / "model" / corner
        offsets, densities, jitter = phase_noise(folder)
        printed = read_figures(folder / "command.log")
        need(printed, [f"jitter_{name}_ps" for name in JITTER_SOURCES], folder / "command.log")
        check_jitter(jitter, printed, folder)
        spectra[corner] = (offsets, densities, jitter)
        for row in rows:
            bench_name, figure_name = row.figure.split(".", 1)
            settled = figure_name.removesuffix("_us") + "_settled"
            if bench_name == "model" and figure_name.endswith("_us") and printed.get(settled) == 0:
                remarks[row.name, corner] = "no lock, length of the run"
        for note in read_notes(folder / "command.log", "model"):
            notes.setdefault(note, []).append(corner)
    plot_noise(spectra, pictures / "phase_noise.png")

    iq_row = next(row for row in rows if row.figure == "div2.iq_spacing_deg")
    samples = {corner: iq_samples(spec / "div2", corner) for corner in iq_row.corners}

    # ROWS THAT VALUES.CSV LEAVES OUT
    logged = {}
    for row in rows:
        if any(name == row.name for name, _, _ in by_config[row.config]):
            continue
        if row is iq_row:
            logged[row.config, row.name] = {corner: logged_statistic(row, samples[corner]) for corner in row.corners}
        elif not row.statistic:
            readings = {corner: logged_figure(out / row.config / "spec", row, corner) for corner in row.corners}
            for corner, reading in readings.items():
                if reading.value is not None and (row.name, corner) in remarks:
                    readings[corner] = Logged(None, f"fails: {remarks[row.name, corner]} ({number(reading.value)}"
                                                    f"{' ' + row.unit if row.unit else ''})")
            logged[row.config, row.name] = readings

    bounds = {}
    for row, where, value in by_config["omelock"]:
        if row == iq_row.name:
            bounds.setdefault(corner_of(where), []).append(value)
    if not bounds and (iq_row.config, iq_row.name) in logged:
        bounds = {corner: list(reading[:2]) for corner, reading in logged[iq_row.config, iq_row.name].items()}
    plot_iq(samples, bounds, iq_row, pictures / "iq_spacing.png")

    # TEXT
    run = {"commit": full, "date": datetime.datetime.fromtimestamp(max(dates), datetime.timezone.utc)
           .strftime("%Y-%m-%d %H:%M"),
           "configs": " and ".join(f"signoff/{name}.toml" for name in CONFIGS), "dco_source": dco_source}
    tables = {"corners": corner_table(main),
              "crossings": fault_text(pending),
              "results": results_table(rows, by_config, corners, sources, pending, remarks, logged),
              "notes": "\n".join(f"- {note}" + ("" if len(found) == len(corners) else f" ({', '.join(found)})")
                                 for note, found in notes.items()),
              "definitions": definitions_table(rows),
              "jitter": jitter_table(spectra)}
    path = doc / "datasheet.md"
    path.write_text(document(run, tables))
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m omelock.datasheet")
    parser.add_argument("out", nargs="?", default="build/signoff", help="output folder of a sign-off run")
    parser.add_argument("--commit", help="the run's commit, where no repository holds the output folder")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of datasheet.md")
    options = parser.parse_args(arguments)
    try:
        path = generate(options.out, options.doc, options.commit)
    except (DatasheetError, plant.PlantError, waves.WaveError, loop.LoopError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
