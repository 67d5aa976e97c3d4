"""Closed-loop bench: a behavioural settling run and a ten-cycle run on transistors."""

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from omelock import loop_start, runcache, spice, waves
from omelock.model import blocks

F_REF = 125e6
DIVIDE = 60
F_TARGET = F_REF * DIVIDE
TRK_MID = 8
PVT_BITS = 5
ACQ_BITS = 5
TRK_UNITS = 16
TDC_STAGES = 32
STEP = 1 / F_TARGET / 50  # trap, 50 steps a DCO cycle
CENTRAL_STAGES = (8, 24)


class LoopError(RuntimeError):
    """A loop-bench step that could not be completed or measured."""


class Corner(blocks.Corner):
    """The model bench's corner, whose decks also take the top level."""

    def preamble(self, title):
        top = spice.ROOT / "cells" / "omelock.spice"
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}", f".include {top}",
                          f".param vdd={self.vdd}", ""])


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def thermometer(count, width=TRK_UNITS):
    return [1 if index < count else 0 for index in range(width)]


# OSCILLATOR AS IN THE TOP LEVEL
REFERENCE_PATH = ("tdc", "div30", "retime")


def top_level_lines(path=None):
    """Ports and body lines of the omelock subcircuit, continuation lines joined."""
    path = Path(path) if path else spice.ROOT / "cells" / "omelock.spice"
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    heads = [index for index, line in enumerate(joined) if line.lower().startswith(".subckt omelock ")]
    if len(heads) != 1:
        raise LoopError(f"{path}: no single .subckt omelock")
    head = heads[0]
    ends = next((index for index in range(head, len(joined)) if joined[index].lower().startswith(".ends")), None)
    if ends is None:
        raise LoopError(f"{path}: .subckt omelock has no .ends")
    return joined[head].split()[2:], joined[head + 1:ends]


def instance_nodes(line):
    fields = [field for field in line.split() if "=" not in field]
    kind = fields[0][0].lower()
    if kind == "x":
        return fields[1:-1], fields[-1]
    if kind in "cr":
        return fields[1:3], None
    raise LoopError(f"unexpected element in the top level: {line}")


def oscillator_cell(path=None):
    """The top level less its reference path (retime, div30, TDC and their wires).

    The bias block, bank drivers, DCO, div2 and every c2c stay exactly as in the top level,
    so the search sees the loads and bias currents that set the DCO there.
    """
    ports, body = top_level_lines(path)
    kept = []
    for line in body:
        _, cell = instance_nodes(line)
        if cell not in REFERENCE_PATH:
            kept.append(line)
    active = set()
    for line in kept:
        nodes, cell = instance_nodes(line)
        if cell is not None:
            active.update(nodes)
    kept = [line for line in kept if instance_nodes(line)[1] is not None
            or all(node in active or node in ("vdd", "vss") for node in instance_nodes(line)[0])]
    used = set()
    for line in kept:
        used.update(instance_nodes(line)[0])
    oscillator_ports = [port for port in ports if port in used]
    for needed in ["pd", "vdd", "vss"] + [f"pvt{k}" for k in range(PVT_BITS)] + [f"acq{k}" for k in range(ACQ_BITS)]:
        if needed not in oscillator_ports:
            raise LoopError(f"the top level's oscillator has no port {needed}")
    text = "\n".join([".subckt omelock_oscillator " + " ".join(oscillator_ports)] + kept + [".ends omelock_oscillator"])
    return oscillator_ports, text + "\n"


def oscillator_deck(corner, pvt, acq, trk, name):
    ports, cell = oscillator_cell()
    controls = dict(zip([f"pvt{k}" for k in range(PVT_BITS)], bits(pvt, PVT_BITS)))
    controls.update(zip([f"acq{k}" for k in range(ACQ_BITS)], bits(acq, ACQ_BITS)))
    controls.update(zip([f"trk{k}" for k in range(TRK_UNITS)], thermometer(trk)))
    lines = [corner.preamble(f"oscillator of the top level at pvt {pvt} acq {acq} trk {trk}"), cell,
             f".include {spice.ROOT / 'benches' / 'lane_load.spice'}",
             "vdd vdd 0 {vdd}", "vfix vfix 0 {vdd}", "vpd pd 0 0"]
    for control, level in controls.items():
        lines.append(f"v{control} {control} 0 {'{vdd}' if level else 0}")
    nodes = [{"vss": "0"}.get(port, port) for port in ports]
    lines.append("xdut " + " ".join(nodes) + " omelock_oscillator")
    for port in ports:
        if port.startswith("lane"):
            lines.append(f"xl_{port} {port} vfix 0 lane_load")
    lines += [
        ".ic v(xdut.outp)={vdd+0.05} v(xdut.outn)={vdd-0.05}",
        ".options klu",
        ".control",
        "set num_threads=1",
        "save v(xdut.outp) v(xdut.outn)",
        f"tran 2.5p 5n 0 {STEP:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(xdut.outp,xdut.outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dco_frequency(corner, pvt, acq, trk):
    name = f"dco_{pvt}_{acq}_{trk}"
    deck = corner.folder / f"{name}.sp"
    deck.write_text(oscillator_deck(corner, pvt, acq, trk, name))
    spice.run(deck, corner.folder)
    data = waves.read_wrdata(corner.folder / f"{name}.txt")
    time_axis = data["time"]
    keep = time_axis > 2.5e-9
    edges = waves.crossings(time_axis[keep], data["v(xdut.outp,xdut.outn)"][keep], 0.0, "rise")
    if edges.size < 12:
        raise LoopError(f"{name}: the DCO did not oscillate ({edges.size} edges after 2.5 ns)")
    return waves.frequency(edges)


SEARCH_RUNS = 3  # oscillator runs at a time in one search round


def nearest(frequency, code, top, target):
    """code or code + 1, whichever frequency(code) lies nearer the target."""
    if code + 1 <= top and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        return code + 1
    return code


def bracket(known, top, target):
    """Highest measured code at or below the target and lowest above it, -1 and top + 1 where none."""
    low = max((code for code, value in known.items() if value <= target), default=-1)
    high = min((code for code, value in known.items() if value > target), default=top + 1)
    if low >= high:
        raise LoopError(f"the DCO frequency does not rise with the code: {low} is at or below the target "
                        f"and {high} above it")
    return low, high


def next_codes(known, top, target, runs=SEARCH_RUNS):
    """Codes for the next round inside the open bracket.

    The first pair lies where 1/f^2, linear in the bank's capacitance, meets the target between the
    bracket's ends, and the third on the side the prediction leans to. The bracket's middle fills a
    free place, so a strongly curved table still narrows.
    """
    low, high = bracket(known, top, target)
    ends = [code for code in (low, high) if code in known]
    if len(ends) == 2 and known[high] != known[low]:
        inverse = [known[code] ** -2 for code in ends]
        guess = low + (target ** -2 - inverse[0]) * (high - low) / (inverse[1] - inverse[0])
    else:
        guess = (low + high) / 2
    base = min(max(int(np.floor(guess)), low), high - 1)
    lean = base - 1 if guess - base < 0.5 else base + 2
    order = [base, base + 1, lean, 2 * base + 1 - lean, (low + high) // 2]
    codes = []
    for code in order:
        if low < code < high and code not in codes:
            codes.append(code)
    return codes[:runs]


def search_bank(measure_round, known, top, target, runs=SEARCH_RUNS, seed=None):
    """The code that the binary search over one bank and nearest would give, for a rising table.

    measure_round(codes) measures a list of codes side by side and adds them to known. Both ends
    and the middle go in the first round, or a seed code and its two neighbours, then next_codes
    until a measured code and its upper neighbour bracket the target.
    """
    guesses = (0, top, (top + 1) // 2) if seed is None else (seed - 1, seed, seed + 1)
    first = [code for code in guesses if 0 <= code <= top and code not in known]
    if first:
        measure_round(first[:runs])
    while True:
        low, high = bracket(known, top, target)
        if high == low + 1:
            break
        measure_round(next_codes(known, top, target, runs))
    # With no code at or below the target the search keeps 0, and a rising table never puts 1 nearer.
    if low < 0:
        return 0
    return nearest(known.get, low, top, target)


def search_codes(measure, target=F_TARGET, tracking_counts=(), runs=SEARCH_RUNS, seed=None, known=None):
    """PVT at mid ACQ, then ACQ, for the codes nearest the target frequency, in rounds of side-by-side runs.

    measure(pvt, acq, trk) gives a frequency that rises with each code. The codes equal those of a
    binary search of each bank followed by nearest, with or without a seed (pvt, acq) to start
    each bank from. known holds frequencies already measured, keyed (pvt, acq, trk). tracking_counts
    are measured at the found codes in one last round. Returns pvt, acq, the measured table and the
    number of rounds.
    """
    seed_pvt, seed_acq = seed if seed else (None, None)
    table = dict(known) if known else {}
    rounds = 0
    acq_mid = 1 << (ACQ_BITS - 1)

    with ThreadPoolExecutor(max_workers=runs) as pool:
        def measure_keys(keys):
            nonlocal rounds
            missing = [key for key in dict.fromkeys(keys) if key not in table]
            if len(missing) > runs:
                raise LoopError(f"a search round of {len(missing)} runs exceeds {runs}")
            if missing:
                rounds += 1
                table.update(zip(missing, pool.map(lambda key: measure(*key), missing)))

        def bank_round(known, key):
            def measure_round(codes):
                measure_keys([key(code) for code in codes])
                known.update((code, table[key(code)]) for code in codes)
            return measure_round

        pvt_known = {}
        pvt = search_bank(bank_round(pvt_known, lambda code: (code, acq_mid, TRK_MID)), pvt_known,
                          (1 << PVT_BITS) - 1, target, runs, seed_pvt)
        acq_known = {code: value for (p, code, t), value in table.items() if p == pvt and t == TRK_MID}
        acq = search_bank(bank_round(acq_known, lambda code: (pvt, code, TRK_MID)), acq_known,
                          (1 << ACQ_BITS) - 1, target, runs, seed_acq)
        measure_keys([(pvt, acq, count) for count in tracking_counts])
    return pvt, acq, table, rounds


def fit_tracking(counts, frequencies):
    """Quadratic fit of frequency against the number of tracking units."""
    counts = np.asarray(counts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if counts.size < 3 or np.unique(counts).size < 3:
        raise LoopError("a tracking fit needs three different unit counts")
    second, first, zero = np.polyfit(counts, frequencies, 2)
    if first <= 0:
        raise LoopError("the tracking bank does not raise the frequency")
    return zero, first, second


def lock_units(tracking, target=F_TARGET):
    """Tracking units, fractional, at which the fitted DCO runs at the target."""
    zero, first, second = tracking
    roots = np.roots([second, first, zero - target])
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= TRK_UNITS]
    if len(inside) != 1:
        raise LoopError(f"the tracking bank at the stored codes does not reach {target / 1e9:.4f} GHz once")
    return float(inside[0])


def tracking_unit(tracking, units=TRK_MID):
    """Frequency step of one tracking unit at a code, the slope of the quadratic fit there."""
    _, first, second = tracking
    slope = first + 2 * second * units
    if slope <= 0:
        raise LoopError(f"the tracking bank does not raise the frequency at {units} units")
    return slope


# EDGE ANALYSIS
def pair_edges(reference, divided):
    """Phase error of each reference edge: the nearest divided edge minus the reference edge.

    A positive error means FDIV is late.
    """
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size == 0 or divided.size == 0:
        raise LoopError("no edges to pair")
    index = np.searchsorted(divided, reference)
    before = divided[np.clip(index - 1, 0, divided.size - 1)]
    after = divided[np.clip(index, 0, divided.size - 1)]
    nearest_edge = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest_edge - reference


def counts_per_period(divided, clock):
    """Number of clock rising edges inside each period of the divided clock."""
    divided = np.asarray(divided, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if divided.size < 2:
        raise LoopError("fewer than two divided edges")
    return np.diff(np.searchsorted(clock, divided))


def correction_ok(errors, units, start, threshold):
    """True when the tracking bank moved against the phase error and the error shrank.

    errors[k] is the phase error at reference edge k (positive: FDIV late) and units[k] the
    tracking units in force during the cycle after that edge; start is the code before the
    step. A late FDIV must raise the frequency, so wherever the error exceeds threshold the
    bank must stand above start one cycle later (below it for an early FDIV).
    """
    errors = np.asarray(errors, dtype=float)
    units = np.asarray(units, dtype=float)
    if errors.size != units.size or errors.size < 4:
        raise LoopError("errors and units must be equal lists of four or more cycles")
    deviation = units[1:] - start
    large = np.abs(errors[:-1]) > threshold
    if not np.any(large):
        raise LoopError("the phase error never exceeded the threshold, so no correction can be judged")
    signs_agree = np.all(np.sign(deviation[large]) == np.sign(errors[:-1][large]))
    shrinks = abs(errors[-1]) < abs(errors[0])
    return bool(signs_agree and shrinks)


def lock_held(times, lock, end):
    """Time at which lock rose for the last time, or None when it is low at end."""
    times = np.asarray(times, dtype=float)
    lock = np.asarray(lock, dtype=float) > 0.5
    if times.size != lock.size or times.size == 0:
        raise LoopError("lock trace is empty or uneven")
    if not lock[-1] or times[-1] < end:
        return None
    low = np.nonzero(~lock)[0]
    return float(times[low[-1] + 1]) if low.size else float(times[0])


# LOGIC HOOK-UP
INPUTS = (["clk", "rst_n", "pd_d", "we"] + [f"addr{k}" for k in reversed(range(4))]
          + [f"wdata{k}" for k in reversed(range(24))] + [f"q{k}_d" for k in reversed(range(TDC_STAGES))])
BANK = ([f"pvt{k}" for k in reversed(range(PVT_BITS))] + [f"acq{k}" for k in reversed(range(ACQ_BITS))]
        + [f"trk{k}" for k in reversed(range(TRK_UNITS))])
DITHER = [f"dth{k}" for k in reversed(range(3))]
OUTPUTS = ["arm"] + BANK + ["lock", "lol"] + DITHER


def register_rows(steps, changes):
    """d_source rows for rst_n, pd, we, addr[3:0], wdata[23:0].

    steps is a list of (cycle, rst_n, pd, write) with write None or (address, data); the row of
    cycle k changes at changes[k], a moment clear of both FREF edges after rising edge k, and a
    negative cycle at time zero.
    """
    return timed_rows([(0.0 if cycle < 0 else changes[cycle], reset_n, power_down, write)
                       for cycle, reset_n, power_down, write in steps])


def timed_rows(steps):
    """d_source rows for rst_n, pd, we, addr[3:0], wdata[23:0] from (time, rst_n, pd, write)."""
    rows = []
    for when, reset_n, power_down, write in steps:
        address, data = write if write else (0, 0)
        states = [reset_n, power_down, 1 if write else 0] + [(address >> k) & 1 for k in reversed(range(4))]
        states += [((data & 0xFFFFFF) >> k) & 1 for k in reversed(range(24))]
        rows.append(f"{when:.6e} " + " ".join(f"{state}s" for state in states))
    return rows


def reset_rows():
    """rst_n low, high, then low again before the first write.

    The Verilated logic starts every input at 0, so a reset held from time zero gives no
    falling edge, and the logic's asynchronous reset would never act.
    """
    return [(0.0, 0, 0, None), (0.2e-9, 1, 0, None), (0.25e-9, 0, 0, None)]


def bank_levels(pvt, acq, trk=TRK_MID):
    """Logic level of every bank output, in the order of BANK."""
    levels = dict(zip([f"pvt{k}" for k in range(PVT_BITS)], bits(pvt, PVT_BITS)))
    levels.update(zip([f"acq{k}" for k in range(ACQ_BITS)], bits(acq, ACQ_BITS)))
    levels.update(zip([f"trk{k}" for k in range(TRK_UNITS)], thermometer(trk)))
    return [levels[name] for name in BANK]


def logic_lines(library, vectors, vdd, hold=None):
    """The co-simulated logic, its bridges and the analog copies of its outputs.

    hold is None or (levels, file): the bank outputs then show the preset levels from the
    operating point on, until the hold file releases them to the logic.
    """
    outputs = (["arm_d"] + [f"{name}_l" if hold else f"{name}_d" for name in BANK] + ["lock_d", "lol_d"]
               + [f"{name}_d" for name in DITHER])
    lines = [
        "* LOGIC",
        "aclk [fref] [clk] ref_bridge",
        f".model ref_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "aq [" + " ".join(f"q{k}" for k in reversed(range(TDC_STAGES))) + "] ["
        + " ".join(f"q{k}_d" for k in reversed(range(TDC_STAGES))) + "] q_bridge",
        f".model q_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "aregs [" + " ".join(INPUTS[1:32]) + "] regs_source",
        f'.model regs_source d_source(input_file="{vectors}")',
        "alogic [" + " ".join(INPUTS) + "] [" + " ".join(outputs) + "] logic",
        f'.model logic d_cosim simulation="{library}" delay=100p',
        "apd [pd_d] [pd] out_bridge",
        "aout [" + " ".join(name + "_d" for name in OUTPUTS) + "] [" + " ".join(OUTPUTS) + "] out_bridge",
        f".model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)",
        "btrk trk_count 0 v = (" + " + ".join(f"v(trk{k})" for k in range(TRK_UNITS)) + f")/{vdd}",
        "bones ones 0 v = (" + " + ".join(f"v(q{k})" for k in range(TDC_STAGES)) + f")/{vdd}",
        "",
    ]
    if hold:
        levels, hold_file = hold
        # The d_cosim outputs stay low through the operating point, so the stored codes reach
        # the banks through these gates until the logic's own registers hold the same codes.
        lines += ["* PRESET HOLD", "ahold [hold hold_n] hold_source",
                  f'.model hold_source d_source(input_file="{hold_file}")',
                  ".model hold_or d_or(rise_delay=1p fall_delay=1p input_load=1f)",
                  ".model hold_and d_and(rise_delay=1p fall_delay=1p input_load=1f)"]
        for name, level in zip(BANK, levels):
            if level:
                lines.append(f"ahold_{name} [{name}_l hold] {name}_d hold_or")
            else:
                lines.append(f"ahold_{name} [{name}_l hold_n] {name}_d hold_and")
        lines += ["bpvt_code pvt_code 0 v = (" + " + ".join(f"{1 << k}*v(pvt{k})" for k in range(PVT_BITS)) + f")/{vdd}",
                  "bacq_code acq_code 0 v = (" + " + ".join(f"{1 << k}*v(acq{k})" for k in range(ACQ_BITS)) + f")/{vdd}",
                  ""]
    return lines


def fref_lines(edges, vdd, rise=30e-12, widths=None):
    """FREF from a PWL source with the given rising edges and high times, through two kit inverters."""
    widths = [0.5 / F_REF] * len(edges) if widths is None else widths
    points = ["0 0"]
    for edge, width in zip(edges, widths):
        points += [f"{edge:.6e} 0", f"{edge + rise:.6e} {vdd}", f"{edge + width:.6e} {vdd}",
                   f"{edge + width + rise:.6e} 0"]
    return [
        "* REFERENCE",
        "vfref fref_src 0 pwl(" + " ".join(points) + ")",
        "xfref1 fref_n fref_src vdd 0 sg13g2_inv_2",
        "xfref2 fref fref_n vdd 0 sg13g2_inv_4",
        "",
    ]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cosim_library():
    library = spice.ROOT / "build" / "cosim" / "omelock_cosim.so"
    if not library.is_file():
        raise LoopError(f"{library} is missing: run make cosim first")
    return library


def fref_source_binary():
    binary = spice.ROOT / "build" / "bench" / "fref_source"
    if not binary.is_file():
        raise LoopError(f"{binary} is missing: run make cosim first")
    return binary


# SETTLING RUN: BEHAVIOURAL OSCILLATOR AND DIVIDERS
@dataclass
class Preset:
    pvt: int
    acq: int
    gain: float
    ones_early: bool
    lock_units: float = TRK_MID  # tracking units at which the preset DCO meets the target


def preset_writes(preset, mode, auto_gear):
    from omelock import loopfilter as logic
    control = logic.ctrl_word(mode, auto_gear=auto_gear, ones_early=preset.ones_early)
    return [
        (logic.ADDR_GAIN, logic.gain_word(preset.gain)),
        (logic.ADDR_INTEG, logic.integ_word(0.0)),
        (logic.ADDR_PVT, preset.pvt),
        (logic.ADDR_ACQ, preset.acq),
        (logic.ADDR_ALPHA_WIDE, wide_alpha(preset.gain, preset.lock_units)),
        (logic.ADDR_CTRL, control),
    ]


def settle_deck(corner, preset, tracking, step_ps, cycles, first_rise=4e-9):
    """The closed loop with the fitted behavioural DCO and dividers, transistor TDC and logic."""
    from omelock import loopfilter as logic
    zero, first, second = tracking
    writes = preset_writes(preset, logic.MODE_WIDE, auto_gear=True)
    steps = [(1 + n, 1, 0, write) for n, write in enumerate(writes)]
    steps.append((1 + len(writes), 1, 0, None))
    edges = first_rise + np.arange(cycles) / F_REF
    vectors = corner.folder / "settle_regs.vec"
    vectors.write_text("\n".join(timed_rows(reset_rows()) + register_rows(steps, edges + 2e-9)) + "\n")
    model = spice.ROOT / "benches" / "fdiv_model.spice"
    trk = " ".join(f"trk{k}" for k in range(TRK_UNITS))
    q = " ".join(f"q{k}" for k in range(TDC_STAGES))
    lines = [corner.preamble("closed loop, behavioural oscillator and dividers"), f".include {model}",
             "vdd vdd 0 {vdd}"]
    lines += fref_lines(edges, corner.vdd)
    lines += [
        "* OSCILLATOR AND DIVIDERS",
        f"xmodel {trk} fdiv vdd 0 fdiv_model ftrk0={zero:.9e} ktrk1={first:.9e} ktrk2={second:.9e} "
        f"fref={F_REF:.6e} t0={first_rise:.6e} lag0={step_ps:.3f}",
        "cwfdiv fdiv 0 10f",
        "* TDC",
        f"xtdc fref fdiv {q} dth0 dth1 dth2 vdd 0 tdc",
        "",
    ]
    lines += logic_lines(cosim_library(), vectors, corner.vdd)
    stop = edges[-1] + 2e-9
    # ngspice cuts trtol to 1 once XSPICE devices are present. This run keeps that: with the
    # default trtol the steps jump the behavioural FDIV edge and misplace it by up to 20 ps.
    lines += [
        ".options klu",
        ".control",
        "set num_threads=1",
        "save v(fref) v(fdiv) v(lock) v(trk_count) v(ones) v(xmodel.lag)",
        f"tran 5p {stop:.6e} 0 100p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle.txt v(fref) v(fdiv) v(lock) v(trk_count) v(ones) v(xmodel.lag)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_table(data, vdd, names):
    return [waves.crossings(data["time"], data[name], vdd / 2, "rise") for name in names]


def words_at(data, fref_falls, reference):
    """Ones of the TDC word as the logic samples it, at the FREF falling edge after each reference edge."""
    falls = np.asarray(fref_falls, dtype=float)
    index = np.searchsorted(falls, reference)
    if np.any(index >= falls.size):
        raise LoopError("a reference edge has no falling edge after it")
    return np.rint(np.interp(falls[index] - 20e-12, data["time"], data["v(ones)"])).astype(int)


def tdc_offset(errors_ps, ones, step_ps):
    """Pin error at the boundary between 16 and 17 ones, from pairs of pin error and word.

    Each unsaturated pair places the boundary at e - (ones - 16.5) step; the mean over the pairs
    is taken. Pairs on a saturated word tell nothing and are left out.
    """
    errors_ps = np.asarray(errors_ps, dtype=float)
    ones = np.asarray(ones, dtype=float)
    if errors_ps.size != ones.size:
        raise LoopError("errors and words differ in number")
    usable = (ones > 0) & (ones < TDC_STAGES)
    if not np.any(usable):
        raise LoopError("every TDC word is saturated, so no offset can be read")
    return float(np.mean(errors_ps[usable] - (ones[usable] - 16.5) * step_ps))


def settle_run(corner, preset, tracking, step_ps, tdc_step_ps, cycles):
    deck = corner.folder / "settle.sp"
    deck.write_text(settle_deck(corner, preset, tracking, step_ps, cycles))
    _, seconds = spice.run(deck, corner.folder)
    return settle_figures(corner, tdc_step_ps, seconds)


def settle_figures(corner, tdc_step_ps, seconds):
    data = waves.read_wrdata(corner.folder / "settle.txt")
    fref, fdiv = edge_table(data, corner.vdd, ["v(fref)", "v(fdiv)"])
    falls = waves.crossings(data["time"], data["v(fref)"], corner.vdd / 2, "fall")
    errors = pair_edges(fref, fdiv) * 1e12
    sampled = fref < falls.max()  # the run ends before the last edge's word is taken
    ones = words_at(data, falls, fref[sampled])
    end = data["time"][-1]
    rose = lock_held(data["time"], data["v(lock)"], end)
    held_cycles = 0 if rose is None else int((end - rose) * F_REF)
    tail = errors[-32:]
    offset = tdc_offset(errors[sampled][-32:], ones[-32:], tdc_step_ps)
    figures = {
        "settle_locked": 1 if rose is not None and held_cycles >= HELD_CYCLES else 0,
        "settle_held_cycles": held_cycles,
        "settle_error_rms_ps": float(np.sqrt(np.mean((tail - tail.mean()) ** 2))),
        "settle_error_mean_ps": float(tail.mean()),
        "settle_tdc_offset_ps": offset,
        "settle_error_less_offset_ps": float(tail.mean()) - offset,
        "settle_ones_mean": float(np.mean(ones[-32:])),
        "settle_trk_final": float(data["v(trk_count)"][-1]),
        "settle_cpu_s": seconds,
    }
    if rose is not None:
        figures["settle_lock_us"] = rose * 1e6
    return figures


# TDC TRANSFER AS THE TOP LEVEL DRIVES IT
def tdc_transfer(corner):
    from omelock import tdc
    result = tdc.transfer(corner.header, corner.netlist, corner.vdd, corner.folder / "tdc")
    return {"tdc_step_ps": result["step_s"] * 1e12, "tdc_transfer_offset_ps": result["offset_s"] * 1e12,
            "tdc_central_step_ps": central_step_s(result["thresholds_s"]) * 1e12, "tdc_cpu_s": result["cpu_s"]}


def central_step_s(thresholds):
    """Mean TDC step of stages 8 to 24, the part of the line that the normalisation ramps cross."""
    if len(thresholds) != TDC_STAGES or not all(np.isfinite(thresholds)):
        raise LoopError("the TDC transfer gives no full set of thresholds")
    step = (thresholds[CENTRAL_STAGES[1]] - thresholds[CENTRAL_STAGES[0]]) / (CENTRAL_STAGES[1] - CENTRAL_STAGES[0])
    if step <= 0:
        raise LoopError("the central TDC thresholds do not rise")
    return step


# TEN CYCLES ON TRANSISTORS
# The preset writes ride on short FREF cycles, because every nanosecond of this run costs the
# same: GAIN, PVT and ACQ, then CTRL with the arm pulse. The arming edge comes 3.5 ns after the
# last short pulse falls, so div30's trigger has followed that fall through its three synchroniser
# stages before arm rises, and en is set on the arming cycle's own FREF fall, as with a steady
# FREF; with the arming edge at 4 ns the trigger's fall came after arm at ff and cut the request
# short. FREF runs at 125 MHz from the arming edge on.
PRESET_RISES = (1e-9, 2e-9, 3e-9)
PRESET_WIDTH = 0.5e-9
ARM_EDGE = 7e-9
REALIGN_EDGE = ARM_EDGE + 1 / F_REF
HOLD_RELEASE = 3.6e-9
TRANSISTOR_CYCLES = 10
STEP_STEPS = 3
RAIL_CLEARANCE_UNITS = 2
LANES = 4


def fixed_edges():
    """Rising edges and widths of FREF up to the edge after the one that the first realigned FDIV edge meets."""
    rises = list(PRESET_RISES) + [ARM_EDGE + cycle / F_REF for cycle in range(4)]
    widths = [PRESET_WIDTH] * len(PRESET_RISES) + [0.5 / F_REF] * 4
    return np.array(rises), np.array(widths)


def transistor_schedule(preset):
    """Register rows as (time, rst_n, pd, write) for the transistor run."""
    from omelock import loopfilter as logic
    arm = (logic.ADDR_CTRL, logic.ctrl_word(logic.MODE_HOLD, arm_pulse=True, ones_early=preset.ones_early))
    track = (logic.ADDR_CTRL, logic.ctrl_word(logic.MODE_WIDE, ones_early=preset.ones_early))
    writes = [(logic.ADDR_GAIN, logic.gain_word(preset.gain)), (logic.ADDR_PVT, preset.pvt),
              (logic.ADDR_ACQ, preset.acq), arm, (logic.ADDR_ALPHA_WIDE, wide_alpha(preset.gain, preset.lock_units)),
              (logic.ADDR_INTEG, lock_integrator(preset.gain, preset.lock_units))]
    # I is written in hold with the value that lock would hold, so the stored codes' own frequency
    # error is not added to the phase step. The nearest ACQ code leaves up to half an ACQ step,
    # three to four tracking units on the extracted DCO.
    rises, _ = fixed_edges()
    rows = reset_rows() + [(0.3e-9, 1, 0, writes[0])]
    for rise, write in zip(rises[:5], writes[1:]):
        rows.append((rise + 0.6e-9, 1, 0, write))
    rows.append((rises[5] + 0.6e-9, 1, 0, None))
    # The wide gear is written on the first tracked edge, so the words of the two realigned
    # edges are never used and TRK first moves on the word of the step.
    last_fixed = rises[-1]
    rows.append((last_fixed + 2e-9, 1, 0, track))
    rows.append((last_fixed + 1 / F_REF + 2e-9, 1, 0, None))
    return rows


def fref_source_schedule(step_s, cycles=TRANSISTOR_CYCLES):
    """Contents of fref_source.txt: fixed edges, the window for the realigned FDIV edge, and the tracked edges.

    The tracked FREF edges come step_s later than the FDIV edges of a DCO exactly on frequency,
    counted from the FDIV edge after the first realigned one.
    """
    rises, widths = fixed_edges()
    femto = 1e15
    lines = [str(rises.size)] + [f"{round(rise * femto)} {round(width * femto)}" for rise, width in zip(rises, widths)]
    last = rises[-2]
    lines.append(f"{round((last - 2e-9) * femto)} {round((last + 2e-9) * femto)} {round(femto / F_REF)} "
                 f"{round(step_s * femto)} {cycles}")
    return "\n".join(lines) + "\n"


def transistor_deck(corner, preset, step_s):
    """The whole top level on transistors, started from the stored codes and realigned."""
    vectors = corner.folder / "transistor_regs.vec"
    vectors.write_text("\n".join(timed_rows(transistor_schedule(preset))) + "\n")
    hold_file = corner.folder / "transistor_hold.vec"
    hold_file.write_text(f"0 1s 0s\n{HOLD_RELEASE:.6e} 0s 1s\n")
    (corner.folder / "fref_source.txt").write_text(fref_source_schedule(step_s))
    pvt = " ".join(f"pvt{k}" for k in range(PVT_BITS))
    acq = " ".join(f"acq{k}" for k in range(ACQ_BITS))
    trk = " ".join(f"trk{k}" for k in range(TRK_UNITS))
    q = " ".join(f"q{k}" for k in range(TDC_STAGES))
    lanes = " ".join(f"lane{k}_i lane{k}_ib lane{k}_q lane{k}_qb" for k in range(LANES))
    rises, _ = fixed_edges()
    stop = rises[-1] + (TRANSISTOR_CYCLES + 0.25) / F_REF
    lines = [corner.preamble("closed loop on transistors, ten reference cycles from lock"),
             f".include {spice.ROOT / 'benches' / 'lane_load.spice'}",
             "vdd vdd 0 {vdd}",
             "vfix vfix 0 {vdd}",
             "* REFERENCE",
             "afref_pins [fdiv fref] [fdiv_seen fref_seen] ref_bridge",
             "afref [fdiv_seen fref_seen] [fref_drive] fref_source",
             # Two d_cosim instances that both register as irreversible 1 crash ngspice 45. An
             # output delay longer than any time step keeps d_cosim from cutting a step back behind
             # the source's own time; the source times that delay with its drivers.
             f'.model fref_source d_cosim simulation="ivlng" sim_args=["{fref_source_binary()}"] delay=100p '
             "irreversible=2",
             "afref_out [fref_drive] [fref_src] fref_bridge",
             f".model fref_bridge dac_bridge(out_low=0 out_high={corner.vdd} t_rise=30p t_fall=30p)",
             "xfref1 fref_n fref_src vfix 0 sg13g2_inv_2",
             "xfref2 fref fref_n vfix 0 sg13g2_inv_4",
             "* IP",
             f"xdut fref pd arm {pvt} {acq} {trk} {q} dth0 dth1 dth2 fdiv {lanes} vdd 0 omelock",
             "* LANE SAMPLERS"]
    for name in lanes.split():
        lines.append(f"xl_{name} {name} vfix 0 lane_load")
    lines.append("")
    lines += logic_lines(cosim_library(), vectors, corner.vdd, hold=(bank_levels(preset.pvt, preset.acq), hold_file))
    vectors_saved = "v(fref) v(fdiv) v(xdut.ck_i) v(trk_count) v(ones) v(lock) v(pvt_code) v(acq_code)"
    # ngspice cuts trtol to 1 once XSPICE devices are present; xtrtol restores the default, so the
    # DCO steps at the ceiling of 50 steps a cycle exactly as in the DCO search.
    lines += [
        ".ic v(xdut.outp)={vdd+0.05} v(xdut.outn)={vdd-0.05} v(xdut.xdiv30.ta)=0 v(xdut.xdiv30.tc)={vdd}",
        "* The operating point needs a path at the dynamic nodes of the TDC and div30, and one state",
        "* of div30's phase ring, whose two bistable pairs leave source stepping without a start.",
        ".options klu rshunt=1e9",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        f"save {vectors_saved} vdd#branch",
        f"tran 2.5p {stop:.6e} 0 {STEP:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata transistor.txt {vectors_saved} i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Tracked:
    """Per-cycle record of the tracked window: pin error, TDC word and TRK in force after each edge."""
    errors_ps: np.ndarray
    ones: np.ndarray
    units: np.ndarray


def tracked_window(data, vdd):
    fref, fdiv, clock = edge_table(data, vdd, ["v(fref)", "v(fdiv)", "v(xdut.ck_i)"])
    falls = waves.crossings(data["time"], data["v(fref)"], vdd / 2, "fall")
    rises, _ = fixed_edges()
    tracked = fref[fref > rises[-1] + 0.5 / F_REF]
    if tracked.size < TRANSISTOR_CYCLES:
        raise LoopError(f"only {tracked.size} tracked FREF edges in the transistor run")
    tracked = tracked[:TRANSISTOR_CYCLES]
    # The run ends before the last edge's word is taken, so that edge has no word.
    record = Tracked(pair_edges(tracked, fdiv) * 1e12, words_at(data, falls, tracked[tracked < falls.max()]),
                     np.interp(tracked + 2e-9, data["time"], data["v(trk_count)"]))
    return record, tracked, fdiv, clock


def dco_frequency_in_run(clock, start, end):
    """DCO frequency from the I clock (half the DCO) between two times."""
    inside = clock[(clock > start) & (clock < end)]
    if inside.size < 20:
        raise LoopError("too few I clock edges to time the DCO")
    return 2 * waves.frequency(inside)


def phase_step_steps(gain, lock=TRK_MID):
    """TDC steps of the phase step, checked against the wide gear's kick at the bench's ALPHA_WIDE."""
    wide_alpha(gain, lock)
    return STEP_STEPS


def step_direction(lock):
    """+1 to place FREF late (FDIV reads early and TRK kicks down), -1 to place it early.

    The kick goes toward whichever rail lies further from the lock code.
    """
    if not 0 <= lock <= TRK_UNITS:
        raise LoopError(f"lock code {lock!r} lies outside the tracking bank")
    return 1 if lock >= TRK_UNITS - lock else -1


def kick_room(lock):
    """Tracking units between the lock code and RAIL_CLEARANCE_UNITS from the rail that the kick heads for."""
    return max(lock, TRK_UNITS - lock) - RAIL_CLEARANCE_UNITS


def lock_integrator(gain, lock):
    """INTEG word that holds TRK at the lock code, as the logic holds it in lock."""
    from omelock import loopfilter as logic
    if not gain > 0:
        raise LoopError(f"no integrator preset for G = {gain!r}")
    return logic.integ_word((lock - TRK_MID) / gain)


def wide_alpha(gain, lock=TRK_MID):
    """ALPHA_WIDE word for the transistor run: the logic's own, or less where the phase step's kick
    at this G would bring TRK from the lock code within RAIL_CLEARANCE_UNITS of a rail.

    The word is budgeted at one step more than the phase step, for the TDC's offset as the top level
    drives it and the half step of the mid-rise word (at tt the word read 3.5 steps for a 3-step
    step). The words of the first two tracked edges are both taken before the first correction
    reaches the phase, so I grows by RHO_WIDE times the word once before the kick peaks.
    """
    from omelock import loopfilter as logic
    if not gain > 0:
        raise LoopError(f"no wide-gear coefficient for G = {gain!r}")
    rho = logic.LoopLogic().rho_wide / (1 << logic.COEF_FRAC)
    alpha = kick_room(lock) / ((STEP_STEPS + 1) * gain) - rho
    word = min(logic.LoopLogic().alpha_wide, int(alpha * (1 << logic.COEF_FRAC)))
    if word < logic.coefficient(0.02):
        raise LoopError(f"the phase step at G = {gain:.2f} from TRK {lock:.2f} leaves ALPHA_WIDE below 0.02")
    return word


def phase_step_s(preset, tdc_step_s):
    """Signed phase step: positive when FREF comes late, so FDIV reads early."""
    return step_direction(preset.lock_units) * phase_step_steps(preset.gain, preset.lock_units) * tdc_step_s


def transistor_sim(corner, preset, step_s, started=None):
    """The transistor run, whose ngspice alone gets a larger share of the cores.

    It is the longest run of a sign-off and every other bench shares the machine with it, while
    the search, the TDC transfer and the settling run beside it are not on the critical path.
    """
    def favour(process):
        if not spice.raise_priority(pid=process.pid):
            print("loop: the transistor run keeps its normal priority, which the system would not raise",
                  file=sys.stderr)
        if started:
            started(process)

    deck = corner.folder / "transistor.sp"
    deck.write_text(transistor_deck(corner, preset, step_s))
    return spice.run(deck, corner.folder, started=favour)


def transistor_result(corner, preset, step_s, tdc_step_s, tracking, sim):
    log, seconds = sim
    figures = transistor_figures(corner, preset, step_s, tdc_step_s, tracking)
    figures.update(transistor_cpu_s=seconds, transistor_steps=float(time_steps(log)))
    return figures


def transistor_figures(corner, preset, step_s, tdc_step_s, tracking):
    """Checks, replay and power of the transistor run, whose deck placed FREF step_s off."""
    data = waves.read_wrdata(corner.folder / "transistor.txt")
    record, tracked, fdiv, clock = tracked_window(data, corner.vdd)
    tdc_step_ps = tdc_step_s * 1e12
    step_ps = step_s * 1e12
    offset = tdc_offset(record.errors_ps[:record.ones.size], record.ones, tdc_step_ps)

    # HELD CODES
    after = data["time"] >= 0
    pvt_codes = np.rint(data["v(pvt_code)"][after])
    acq_codes = np.rint(data["v(acq_code)"][after])
    codes_held = bool(np.all(pvt_codes == preset.pvt) and np.all(acq_codes == preset.acq))

    # CHECKS
    window = fdiv[(fdiv > tracked[0] - 4e-9) & (fdiv < tracked[-1] + 4e-9)]
    counts = counts_per_period(window, clock)
    count_ok = counts.size >= TRANSISTOR_CYCLES - 1 and bool(np.all(counts == 30))
    start_ok = abs(record.errors_ps[0] + step_ps) <= tdc_step_ps
    rails = bool(np.any(np.rint(record.units) <= 0) or np.any(np.rint(record.units) >= TRK_UNITS))
    lock_window = LOCK_WINDOW_STEPS * tdc_step_ps
    ends_locked = abs(record.errors_ps[-1] - offset) <= lock_window
    f_preset = dco_frequency_in_run(clock, REALIGN_EDGE + 1e-9, tracked[0] + 1e-9)
    fref, _ = edge_table(data, corner.vdd, ["v(fref)", "v(fdiv)"])
    rises, _ = fixed_edges()
    realigned_edge = fref[np.argmin(np.abs(fref - rises[-2]))]
    realigned_error = float(pair_edges([realigned_edge], fdiv)[0] * 1e12)

    figures = {
        "codes_held": int(codes_held),
        "count_ok": int(count_ok),
        "start_ok": int(start_ok),
        "trk_on_rail": int(rails),
        "ends_locked": int(ends_locked),
        "step_ps": -step_ps,
        "first_error_ps": float(record.errors_ps[0]),
        "last_error_ps": float(record.errors_ps[-1]),
        "tdc_offset_ps": offset,
        "last_error_less_offset_ps": float(record.errors_ps[-1]) - offset,
        "trk_min": float(record.units.min()),
        "trk_max": float(record.units.max()),
        "dco_f_preset_ghz": f_preset / 1e9,
        "realigned_error_ps": realigned_error,
    }
    for index, (error, units) in enumerate(zip(record.errors_ps, record.units)):
        figures[f"cycle{index}_error_ps"] = float(error)
        figures[f"cycle{index}_trk"] = float(units)
        if index < record.ones.size:
            figures[f"cycle{index}_ones"] = int(record.ones[index])

    # POWER IN LOCK
    last = (data["time"] > tracked[-5]) & (data["time"] <= tracked[-1])
    in_lock = np.all(np.abs(record.errors_ps[-5:] - offset) <= lock_window) and not rails
    if in_lock:
        current = -np.trapezoid(data["i(vdd)"][last], data["time"][last]) / (data["time"][last][-1] - data["time"][last][0])
        figures["power_mw"] = current * corner.vdd * 1e3

    # MODEL REPLAY
    if not rails:
        replay = replay_errors(record.errors_ps[0] * 1e-12, record.errors_ps.size, preset.gain,
                               dco_model(tracking, f_preset), tdc_step_s, offset * 1e-12, preset.lock_units)
        figures["model_error_pct"] = model_error_pct(record.errors_ps, np.asarray(replay) * 1e12, step_ps)
    figures["transistor_locked"] = int(codes_held and count_ok and start_ok and not rails and ends_locked)
    return figures


def time_steps(log):
    for line in log.splitlines():
        if "No. of Data Rows" in line:
            return int(line.split(":")[-1])
    raise LoopError("the transistor run's log does not give its number of time points")


# MODEL REPLAY
def dco_model(tracking, f_preset):
    """DCO frequency against tracking units: the fitted shape, moved to the frequency measured at TRK 8."""
    shift = f_preset - np.polyval(tracking[::-1], TRK_MID)
    return lambda units: np.polyval(tracking[::-1], units) + shift


def replay_errors(first_error_s, cycles, gain, frequency, tdc_step_s, tdc_offset_s, lock=TRK_MID):
    """Per-cycle FDIV - FREF of the phase-domain loop from the same start as the transistor run.

    The bit-true loop logic is in the wide gear from the first tracked edge with I at the lock code's
    preset and TRK at mid-code; TRK set from the word of edge n is in force from edge n + 1 to n + 2.
    """
    from omelock import loopfilter as logic
    state = logic.LoopLogic(gain=logic.gain_word(gain), mode=logic.MODE_WIDE, auto_gear=False,
                            ones_early=TDC_ONES_EARLY, alpha_wide=wide_alpha(gain, lock),
                            integ=lock_integrator(gain, lock))
    thresholds = tdc_offset_s + (np.arange(TDC_STAGES) - 16) * tdc_step_s
    errors = [first_error_s]
    units = TRK_MID
    for _ in range(cycles - 1):
        error = errors[-1]
        errors.append(error + DIVIDE / frequency(units) - 1 / F_REF)
        ones = int(np.sum(error > thresholds))
        units = state.cycle(logic.tdc_word(ones)).trk_code
    return errors


def model_error_pct(measured_ps, modelled_ps, step_ps):
    """RMS difference of two per-cycle error records as a percentage of the phase step."""
    measured_ps = np.asarray(measured_ps, dtype=float)
    modelled_ps = np.asarray(modelled_ps, dtype=float)
    if measured_ps.size != modelled_ps.size or measured_ps.size < 4:
        raise LoopError("the records to compare must be equal and hold four or more cycles")
    if step_ps == 0:
        raise LoopError("a zero phase step gives no scale")
    return float(100 * np.sqrt(np.mean((measured_ps - modelled_ps) ** 2)) / abs(step_ps))


# BENCH
TDC_ONES_EARLY = False  # the TDC gives more ones as FDIV comes later
SETTLE_CYCLES = 104
HELD_CYCLES = 16
LOCK_WINDOW_STEPS = 2


def loop_gain(unit_hz, tdc_step_s):
    """G = 1/s, with s the drift per reference cycle, in TDC steps, that one tracking unit causes."""
    drift = unit_hz / F_TARGET / F_REF
    return tdc_step_s / drift


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def measured_start(pvt, acq, counts, table, figures):
    """The start that this run's own DCO runs and TDC transfer give at the codes pvt and acq.

    G is set where normalisation would land it: the unit at mid code over the central TDC step.
    """
    tracking = fit_tracking(counts, [table[(pvt, acq, count)] for count in counts])
    gain = loop_gain(tracking_unit(tracking), figures["tdc_central_step_ps"] * 1e-12)
    return loop_start.Start(int(pvt), int(acq), float(gain), float(lock_units(tracking)), float(figures["tdc_step_ps"]))


class EarlyRun:
    """The transistor run started from the stored start, beside the search, and stoppable."""

    def __init__(self, pool, corner, start):
        self.preset = Preset(start.pvt, start.acq, start.gain, TDC_ONES_EARLY, start.lock_units)
        self.step_s = phase_step_s(self.preset, start.tdc_step_ps * 1e-12)
        self.start = start
        self.process = None
        self.stopped = False
        self.future = pool.submit(transistor_sim, corner, self.preset, self.step_s, self.keep)

    def keep(self, process):
        self.process = process
        if self.stopped:
            process.kill()

    def stop(self):
        """Stop the run and wait until its ngspice has gone, so the run folder is free."""
        self.stopped = True
        if self.process is not None:
            self.process.kill()
        try:
            self.future.result()
        except spice.SpiceError:
            pass


def main():
    corner = Corner.from_environment()
    spice.write_spiceinit(corner.folder)
    figures = {}
    failures = []

    with ThreadPoolExecutor(max_workers=4) as pool:
        # The transistor run is the critical path, so where the table holds this corner's start it
        # begins at once, and the search below only has to confirm it.
        stored = loop_start.stored(corner.name)
        early = EarlyRun(pool, corner, stored) if stored else None

        # Both block runs need only the corner, so they run side by side. With a stored start the
        # search first runs the stored codes' tracking fit alone, which moves with any change of the
        # DCO, and searches the banks only where that fit disagrees. A failed search stops the early
        # run, which would otherwise hold the bench for its whole length.
        counts = [0, TRK_MID, TRK_UNITS]

        def measure(p, a, t):
            return dco_frequency(corner, p, a, t)

        try:
            transfer = pool.submit(tdc_transfer, corner)
            started = child_cpu()
            search_start = time.monotonic()
            if stored:
                pvt, acq = stored.pvt, stored.acq
                with ThreadPoolExecutor(max_workers=SEARCH_RUNS) as tracking_runs:
                    table = dict(zip([(pvt, acq, count) for count in counts],
                                     tracking_runs.map(lambda count: measure(pvt, acq, count), counts)))
                rounds = 1
            else:
                pvt, acq, table, rounds = search_codes(measure, tracking_counts=counts)
            figures.update(transfer.result())
            if stored:
                try:
                    measured = measured_start(pvt, acq, counts, table, figures)
                    reason = loop_start.disagreement(stored, measured)
                except LoopError as error:
                    measured, reason = None, str(error)
            else:
                measured = measured_start(pvt, acq, counts, table, figures)
                reason = "the start table has no such corner"
            killed_cpu = 0.0
            if stored and reason:
                before = child_cpu()
                early.stop()
                killed_cpu = child_cpu() - before
                pvt, acq, table, more = search_codes(measure, tracking_counts=counts, seed=(pvt, acq), known=table)
                rounds += more
                measured = measured_start(pvt, acq, counts, table, figures)
            search_wall = time.monotonic() - search_start
        except BaseException:
            if early:
                early.stop()
            raise
        tracking = fit_tracking(counts, [table[(pvt, acq, count)] for count in counts])
        unit = tracking_unit(tracking)
        figures.update(dco_pvt=pvt, dco_acq=acq, dco_f_mid_ghz=np.polyval(tracking[::-1], TRK_MID) / 1e9,
                       dco_trk_unit_mhz=unit / 1e6,
                       dco_cpu_s=child_cpu() - started - figures["tdc_cpu_s"] - killed_cpu,
                       dco_runs=len(table), dco_rounds=rounds, dco_wall_s=search_wall)
        tdc_step_s = figures["tdc_step_ps"] * 1e-12
        loop_start.write_folder(corner.folder, measured)
        if reason is None:
            preset, step_s = early.preset, early.step_s
        else:
            print(f"loop: the transistor run starts after the search at {corner.name}, because {reason}",
                  file=sys.stderr)
            preset = Preset(pvt, acq, measured.gain, TDC_ONES_EARLY, measured.lock_units)
            step_s = phase_step_s(preset, tdc_step_s)
        figures["start_stored"] = int(reason is None)
        figures["gain"] = preset.gain
        figures["trk_lock"] = preset.lock_units
        figures["step_steps"] = phase_step_steps(preset.gain, preset.lock_units)
        figures["alpha_wide"] = wide_alpha(preset.gain, preset.lock_units) / (1 << 17)

        # The two loop runs share nothing but the preset, each in its own files. A run that fails
        # leaves the other's figures printed, and the bench still exits non-zero.
        step_ps = figures["step_steps"] * figures["tdc_step_ps"]
        settle = pool.submit(settle_run, corner, preset, tracking, step_ps, figures["tdc_step_ps"], SETTLE_CYCLES)
        sim = early.future if reason is None else pool.submit(transistor_sim, corner, preset, step_s)
        runs = {"settling run": lambda: settle.result(),
                "transistor run": lambda: transistor_result(corner, preset, step_s, tdc_step_s, tracking,
                                                            sim.result())}
        for name, result in runs.items():
            try:
                figures.update(result())
            except (LoopError, spice.SpiceError, waves.WaveError) as error:
                failures.append(f"{name}: {error}")
    if not failures:
        figures["locked"] = int(figures["settle_locked"] == 1 and figures["transistor_locked"] == 1)
    figures["runs_reused"] = runcache.reused()
    report(figures)
    if failures:
        raise LoopError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (LoopError, loop_start.StartError, blocks.BlockError, spice.SpiceError, waves.WaveError,
            ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
