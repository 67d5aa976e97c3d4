"""Closed-loop bench: a behavioural settling run and a ten-cycle run on transistors."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from omelock import spice, waves

F_REF = 125e6
DIVIDE = 60
F_TARGET = F_REF * DIVIDE
TRK_MID = 8
PVT_BITS = 5
ACQ_BITS = 5
TRK_UNITS = 16
TDC_STAGES = 32
STEP = 1 / F_TARGET / 50  # trap, 50 steps a DCO cycle


class LoopError(RuntimeError):
    """A loop-bench step that could not be completed or measured."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise LoopError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))

    def preamble(self, title):
        top = spice.ROOT / "cells" / "omelock.spice"
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}", f".include {top}",
                          f".param vdd={self.vdd}", ""])


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def thermometer(count, width=TRK_UNITS):
    return [1 if index < count else 0 for index in range(width)]


# DCO ALONE
def dco_deck(corner, pvt, acq, trk, name):
    lines = [corner.preamble(f"dco at pvt {pvt} acq {acq} trk {trk}")]
    controls = bits(pvt, PVT_BITS) + bits(acq, ACQ_BITS) + thermometer(trk)
    names = ([f"pvt_n{k}" for k in range(PVT_BITS)] + [f"acq_n{k}" for k in range(ACQ_BITS)]
             + [f"trk_d{k}" for k in range(TRK_UNITS)])
    sources = ([f"pvt{k}" for k in range(PVT_BITS)] + [f"acq{k}" for k in range(ACQ_BITS)]
               + [f"trk{k}" for k in range(TRK_UNITS)])
    lines.append("vdd vdd 0 {vdd}")
    lines.append("vpd pd 0 0")
    for source, level in zip(sources, controls):
        lines.append(f"v{source} {source} 0 {'{vdd}' if level else 0}")
    for index in range(PVT_BITS):
        lines.append(f"xdpvt{index} pvt_n{index} pvt{index} vdd 0 sg13g2_inv_1")
    for index in range(ACQ_BITS):
        lines.append(f"xdacq{index} acq_n{index} acq{index} vdd 0 sg13g2_inv_1")
    for index in range(TRK_UNITS):
        lines.append(f"xdtrk{index} trk_d{index} trk{index} vdd 0 sg13g2_buf_1")
    lines += [
        "xbias itail ibias_div2 ibias_i ibias_q spare4 spare5 pd vdd 0 bias",
        "xcoil outp outn vdd coil",
        "xdco outp outn " + " ".join(names) + " itail vdd 0 dco",
        "xdiv2 outp outn ip in qp qn ibias_div2 vdd 0 div2",
        ".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn)",
        f"tran 2.5p 5n 0 {STEP:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(outp,outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dco_frequency(corner, pvt, acq, trk):
    name = f"dco_{pvt}_{acq}_{trk}"
    deck = corner.folder / f"{name}.sp"
    deck.write_text(dco_deck(corner, pvt, acq, trk, name))
    spice.run(deck, corner.folder)
    data = waves.read_wrdata(corner.folder / f"{name}.txt")
    time_axis = data["time"]
    keep = time_axis > 2.5e-9
    edges = waves.crossings(time_axis[keep], data["v(outp,outn)"][keep], 0.0, "rise")
    if edges.size < 12:
        raise LoopError(f"{name}: the DCO did not oscillate ({edges.size} edges after 2.5 ns)")
    return waves.frequency(edges)


def nearest(frequency, code, top, target):
    """code or code + 1, whichever frequency(code) lies nearer the target."""
    if code + 1 <= top and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        return code + 1
    return code


def search_codes(measure, target=F_TARGET):
    """Binary search of PVT, then ACQ, for the codes nearest the target frequency.

    measure(pvt, acq, trk) gives a frequency that rises with each code.
    Returns pvt, acq and the measured table.
    """
    table = {}

    def frequency(pvt, acq, trk=TRK_MID):
        key = (pvt, acq, trk)
        if key not in table:
            table[key] = measure(*key)
        return table[key]

    acq_mid = 1 << (ACQ_BITS - 1)
    pvt = 0
    for bit in reversed(range(PVT_BITS)):
        trial = pvt | (1 << bit)
        if frequency(trial, acq_mid) <= target:
            pvt = trial
    pvt = nearest(lambda code: frequency(code, acq_mid), pvt, (1 << PVT_BITS) - 1, target)

    acq = 0
    for bit in reversed(range(ACQ_BITS)):
        trial = acq | (1 << bit)
        if frequency(pvt, trial) <= target:
            acq = trial
    acq = nearest(lambda code: frequency(pvt, code), acq, (1 << ACQ_BITS) - 1, target)
    return pvt, acq, table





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
INPUTS = (["clk", "rst_n", "pd", "we"] + [f"addr{k}" for k in reversed(range(4))]
          + [f"wdata{k}" for k in reversed(range(24))] + [f"q{k}_d" for k in reversed(range(TDC_STAGES))])
OUTPUTS = (["arm_d"] + [f"pvt{k}_d" for k in reversed(range(PVT_BITS))] + [f"acq{k}_d" for k in reversed(range(ACQ_BITS))]
           + [f"trk{k}_d" for k in reversed(range(TRK_UNITS))] + ["lock_d", "lol_d", "cal_fail_d"])


def register_rows(steps, changes):
    """d_source rows for rst_n, pd, we, addr[3:0], wdata[23:0].

    steps is a list of (cycle, rst_n, pd, write) with write None or (address, data); the row of
    cycle k changes at changes[k], a moment clear of both FREF edges after rising edge k, and a
    negative cycle at time zero.
    """
    rows = []
    for cycle, reset_n, power_down, write in steps:
        address, data = write if write else (0, 0)
        states = [reset_n, power_down, 1 if write else 0] + [(address >> k) & 1 for k in reversed(range(4))]
        states += [((data & 0xFFFFFF) >> k) & 1 for k in reversed(range(24))]
        when = 0.0 if cycle < 0 else changes[cycle]
        rows.append(f"{when:.6e} " + " ".join(f"{state}s" for state in states))
    return rows


def logic_lines(library, vectors, vdd):
    """The co-simulated logic, its bridges and the analog copies of its outputs."""
    lines = [
        "* LOGIC",
        "aclk [fref] [clk] ref_bridge",
        f".model ref_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "aq [" + " ".join(f"q{k}" for k in reversed(range(TDC_STAGES))) + "] ["
        + " ".join(f"q{k}_d" for k in reversed(range(TDC_STAGES))) + "] q_bridge",
        f".model q_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "aregs [" + " ".join(INPUTS[1:32]) + "] regs_source",
        f'.model regs_source d_source(input_file="{vectors}")',
        "alogic [" + " ".join(INPUTS) + "] [" + " ".join(OUTPUTS) + "] logic",
        f'.model logic d_cosim simulation="{library}" delay=100p',
        "aout [" + " ".join(name for name in OUTPUTS) + "] [" + " ".join(name[:-2] for name in OUTPUTS) + "] out_bridge",
        f".model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)",
        "btrk trk_count 0 v = (" + " + ".join(f"v(trk{k})" for k in range(TRK_UNITS)) + f")/{vdd}",
        "",
    ]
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


# SETTLING RUN: BEHAVIOURAL OSCILLATOR AND DIVIDERS
@dataclass
class Preset:
    pvt: int
    acq: int
    gain: float
    ones_early: bool


def preset_writes(preset, mode, auto_gear):
    from omelock import loopfilter as logic
    control = logic.ctrl_word(mode, auto_gear=auto_gear, ones_early=preset.ones_early)
    return [
        (logic.ADDR_GAIN, logic.gain_word(preset.gain)),
        (logic.ADDR_INTEG, logic.integ_word(0.0)),
        (logic.ADDR_PVT, preset.pvt),
        (logic.ADDR_ACQ, preset.acq),
        (logic.ADDR_CTRL, control),
    ]


def settle_deck(corner, preset, tracking, step_ps, cycles, first_rise=4e-9):
    """The closed loop with the fitted behavioural DCO and dividers, transistor TDC and logic."""
    from omelock import loopfilter as logic
    zero, first, second = tracking
    writes = preset_writes(preset, logic.MODE_WIDE, auto_gear=True)
    steps = [(-1, 0, 0, None)] + [(1 + n, 1, 0, write) for n, write in enumerate(writes)]
    steps.append((1 + len(writes), 1, 0, None))
    edges = first_rise + np.arange(cycles) / F_REF
    vectors = corner.folder / "settle_regs.vec"
    vectors.write_text("\n".join(register_rows(steps, edges + 2e-9)) + "\n")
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
        f"xtdc fref fdiv {q} vdd 0 tdc",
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
        "save v(fref) v(fdiv) v(lock) v(trk_count) v(xmodel.lag)",
        f"tran 5p {stop:.6e} 0 100p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle.txt v(fref) v(fdiv) v(lock) v(trk_count) v(xmodel.lag)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_table(data, vdd, names):
    return [waves.crossings(data["time"], data[name], vdd / 2, "rise") for name in names]


def settle_run(corner, preset, tracking, step_ps, cycles):
    deck = corner.folder / "settle.sp"
    deck.write_text(settle_deck(corner, preset, tracking, step_ps, cycles))
    _, seconds = spice.run(deck, corner.folder)
    data = waves.read_wrdata(corner.folder / "settle.txt")
    fref, fdiv = edge_table(data, corner.vdd, ["v(fref)", "v(fdiv)"])
    errors = pair_edges(fref, fdiv)
    end = data["time"][-1]
    rose = lock_held(data["time"], data["v(lock)"], end)
    held_cycles = 0 if rose is None else int((end - rose) * F_REF)
    tail = errors[-32:] * 1e12
    figures = {
        "settle_locked": 1 if rose is not None and held_cycles >= HELD_CYCLES else 0,
        "settle_held_cycles": held_cycles,
        "settle_error_rms_ps": float(np.sqrt(np.mean((tail - tail.mean()) ** 2))),
        "settle_error_mean_ps": float(tail.mean()),
        "settle_trk_final": float(data["v(trk_count)"][-1]),
        "settle_cpu_s": seconds,
    }
    if rose is not None:
        figures["settle_lock_us"] = rose * 1e6
    return figures


# TEN CYCLES ON TRANSISTORS
# Arm rises at edge ARM_CYCLE + 1, div30 realigns on the next FREF edge, and the first
# realigned FDIV edge meets FREF edge ARM_CYCLE + 3, where tracking starts.
ARM_CYCLE = 3
TRACK_CYCLE = 5
PRESET_PERIOD = 3e-9
FIRST_TRACKED_EDGE = TRACK_CYCLE + 1
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP_STEPS = 4
LANES = 4


def transistor_deck(corner, preset, step_ps, first_rise=2e-9):
    """The whole top level on transistors, started from stored codes and realigned."""
    from omelock import loopfilter as logic
    # INTEG resets to zero, so the preset skips it to keep the run short.
    writes = [write for write in preset_writes(preset, logic.MODE_HOLD, auto_gear=False)[:-1]
              if write[0] != logic.ADDR_INTEG]
    arm = (logic.ADDR_CTRL, logic.ctrl_word(logic.MODE_HOLD, arm_pulse=True, ones_early=preset.ones_early))
    track = (logic.ADDR_CTRL, logic.ctrl_word(logic.MODE_WIDE, ones_early=preset.ones_early))
    schedule = dict(enumerate(writes))
    schedule.update({ARM_CYCLE: arm, TRACK_CYCLE: track})
    steps = [(-1, 0, 0, None)]
    for cycle in range(TRACK_CYCLE + 2):
        steps.append((cycle, 1, 0, schedule.get(cycle)))
    # The preset writes ride on short FREF cycles, because every nanosecond of this run costs the
    # same; the reference runs at 125 MHz from the arming edge on, as div30 needs.
    last = FIRST_TRACKED_EDGE + TRANSISTOR_CYCLES
    arming = ARM_CYCLE + 1
    edges = np.concatenate([first_rise + PRESET_PERIOD * np.arange(arming + 1),
                            first_rise + PRESET_PERIOD * arming + np.arange(1, last - arming + 1) / F_REF])
    short = np.arange(edges.size) < arming
    widths = np.where(short, PRESET_PERIOD / 2, 0.5 / F_REF)
    changes = edges + np.where(short, 0.75 * PRESET_PERIOD, 0.25 / F_REF)
    vectors = corner.folder / "transistor_regs.vec"
    vectors.write_text("\n".join(register_rows(steps, changes)) + "\n")
    edges[FIRST_TRACKED_EDGE:] += step_ps * 1e-12
    pvt = " ".join(f"pvt{k}" for k in range(PVT_BITS))
    acq = " ".join(f"acq{k}" for k in range(ACQ_BITS))
    trk = " ".join(f"trk{k}" for k in range(TRK_UNITS))
    q = " ".join(f"q{k}" for k in range(TDC_STAGES))
    lanes = " ".join(f"lane{k}_i lane{k}_ib lane{k}_q lane{k}_qb" for k in range(LANES))
    lines = [corner.preamble("closed loop on transistors, ten reference cycles"),
             f".include {spice.ROOT / 'benches' / 'lane_load.spice'}",
             "vdd vdd 0 {vdd}",
             "vfix vfix 0 {vdd}"]
    lines += [line.replace(" vdd 0 ", " vfix 0 ") for line in fref_lines(edges, corner.vdd, widths=widths)]
    lines += [
        "* IP",
        f"xdut fref pd arm {pvt} {acq} {trk} {q} fdiv {lanes} vdd 0 omelock",
        "* LANE SAMPLERS",
    ]
    for name in lanes.split():
        lines.append(f"xl_{name} {name} vfix 0 lane_load")
    lines.append("")
    lines += logic_lines(cosim_library(), vectors, corner.vdd)
    stop = edges[-1] + 2e-9
    # ngspice cuts trtol to 1 once XSPICE devices are present; xtrtol restores the default, so the
    # DCO steps at the ceiling of 50 steps a cycle exactly as in the DCO search.
    lines += [
        ".ic v(xdut.outp)={vdd+0.05} v(xdut.outn)={vdd-0.05}",
        "* The operating point needs a path at the dynamic nodes of the TDC and div30.",
        ".options klu rshunt=1e9",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save v(fref) v(fdiv) v(xdut.ck_i) v(trk_count) v(lock) vdd#branch",
        f"tran 2.5p {stop:.6e} 0 {STEP:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata transistor.txt v(fref) v(fdiv) v(xdut.ck_i) v(trk_count) v(lock) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", edges


def transistor_run(corner, preset):
    step_ps = TRANSISTOR_STEP_STEPS * DT_DESIGN * 1e12
    text, edges = transistor_deck(corner, preset, step_ps)
    deck = corner.folder / "transistor.sp"
    deck.write_text(text)
    log, seconds = spice.run(deck, corner.folder)
    data = waves.read_wrdata(corner.folder / "transistor.txt")
    fref, fdiv, clock = edge_table(data, corner.vdd, ["v(fref)", "v(fdiv)", "v(xdut.ck_i)"])
    tracked = fref[FIRST_TRACKED_EDGE:]
    if tracked.size < TRANSISTOR_CYCLES:
        raise LoopError(f"only {tracked.size} tracked FREF edges in the transistor run")
    errors = pair_edges(tracked, fdiv) * 1e12
    units = np.interp(tracked + 2e-9, data["time"], data["v(trk_count)"])
    window = fdiv[(fdiv > tracked[0] - 4e-9) & (fdiv < tracked[-1] + 4e-9)]
    counts = counts_per_period(window, clock)
    last = (data["time"] > tracked[-5]) & (data["time"] <= tracked[-1])
    current = -np.trapezoid(data["i(vdd)"][last], data["time"][last]) / (data["time"][last][-1] - data["time"][last][0])
    return {
        "count_ok": int(counts.size >= TRANSISTOR_CYCLES - 1 and np.all(counts == 30)),
        "correction_ok": int(correction_ok(errors, units, TRK_MID, DT_DESIGN * 1e12)),
        "first_error_ps": float(errors[0]),
        "last_error_ps": float(errors[-1]),
        "trk_min": float(units.min()),
        "trk_max": float(units.max()),
        "power_mw": current * corner.vdd * 1e3,
        "transistor_cpu_s": seconds,
        "transistor_steps": float(time_steps(log)),
    }


def time_steps(log):
    for line in log.splitlines():
        if "No. of Data Rows" in line:
            return int(line.split(":")[-1])
    raise LoopError("the transistor run's log does not give its number of time points")


# BENCH
DT_DESIGN = 8e-12
TDC_ONES_EARLY = False  # the TDC gives more ones as FDIV comes later
STEP_STEPS = 3
SETTLE_CYCLES = 104
HELD_CYCLES = 16


def loop_gain(first, dt=DT_DESIGN):
    """G = 1/s, with s the drift per reference cycle, in TDC steps, that one tracking unit causes."""
    drift = first / F_TARGET / F_REF
    return dt / drift


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    corner = Corner.from_environment()
    spice.write_spiceinit(corner.folder)
    figures = {}

    cpu = child_cpu()
    pvt, acq, _ = search_codes(lambda p, a, t: dco_frequency(corner, p, a, t))
    counts = [0, TRK_MID, TRK_UNITS]
    tracking = fit_tracking(counts, [dco_frequency(corner, pvt, acq, count) for count in counts])
    figures.update(dco_pvt=pvt, dco_acq=acq, dco_f_mid_ghz=np.polyval(tracking[::-1], TRK_MID) / 1e9,
                   dco_trk_unit_mhz=tracking[1] / 1e6, dco_cpu_s=child_cpu() - cpu)
    preset = Preset(pvt, acq, loop_gain(tracking[1]), TDC_ONES_EARLY)
    figures["gain"] = preset.gain

    # The two runs share nothing but the preset, so they run side by side in their own files.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle = pool.submit(settle_run, corner, preset, tracking, STEP_STEPS * DT_DESIGN * 1e12, SETTLE_CYCLES)
        transistor = pool.submit(transistor_run, corner, preset)
        figures.update(settle.result())
        transistor = transistor.result()
    figures.update(transistor)
    figures["locked"] = int(figures["settle_locked"] == 1 and transistor["count_ok"] == 1
                            and transistor["correction_ok"] == 1)
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, spice.SpiceError, waves.WaveError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
