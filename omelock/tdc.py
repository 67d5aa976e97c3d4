"""Vernier TDC transfer: a swept FDIV phase on transistors, stage thresholds, step and linearity.

The word is a thermometer in which q_k is 1 when the FDIV edge comes later than stage k's
threshold, so the code (the number of ones) rises as FDIV moves later. The thresholds sit near
(k - 16) dt, which puts FDIV - FREF = 0 on the boundary between codes 16 and 17.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from omelock import spice
from omelock.waves import WaveError, crossings, read_wrdata

STAGES = 32
ZERO_CODE = 17
WINDOW_PS = 64.0
SWEEP_STEP_PS = 2.0

# SWEEP
# FDIV - FREF at the sources, in ps. The fine part covers the +-64 ps window at the pins with
# room for the skew of the two drivers, and the coarse parts reach past the last threshold at ss.
FINE_LOW_PS = -60
FINE_HIGH_PS = 74
FINE_STEP_PS = 2
BENCH_FINE_STEP_PS = 1.5  # pin phases slip by up to 0.75 ps from event to event with the dither loads
COARSE_SPAN_PS = 196
COARSE_STEP_PS = 8

# EVENT TIMING
# Events follow each other before the last stage has decided, so several ride the lines at once.
# Every stage must still find FDIV at the right level on its clock edge: FDIV falls after the
# latest threshold has sampled, and the next FREF edge reaches the earliest threshold only after
# that fall. REACH_S bounds the thresholds at every corner. A high level on the slow line grows
# by up to 11 ps a cell at ss, which BROADEN_S allows for at the far stages. Each low level lasts
# at least SETTLE_S, because the FDIV input buffer, loaded by the offset trim, carries a shorter
# level into the delay of the next rising edge. FDIV stays high for at least HIGH_MIN_S: with 150 ps
# the far late stages at ss read events 80 to 100 ps late as later still, once the FDIV buffer also
# carried the dither's dummy load, while isolated events 3 ns apart read correctly.
REACH_S = 185e-12
GUARD_S = 60e-12
BROADEN_S = 180e-12
SETTLE_S = 300e-12
HIGH_MIN_S = 250e-12
REF_HIGH_S = 300e-12
EDGE_S = 30e-12
FIRST_S = 1e-9
TAIL_S = 2.6e-9  # the last FREF edge reaches the far stages and their clocks fall
SKEW_MAX_S = 60e-12  # pin phase against the planned one
TRANSFER_WAVES = "tdc_transfer.txt"
UNREAD = -1

# REFERENCE DITHER
DITHER_BITS = 3
DITHER_CODES = 1 << DITHER_BITS
DITHER_IDLE = 4  # DitherIdle in omelock_pkg, the code outside the narrow gear
DITHER_ORDER = (DITHER_IDLE, DITHER_IDLE, 0, 1, 2, 3, 4, 5, 6, 7)  # the first event only warms up
DITHER_REPEAT_S = 0.3e-12
DITHER_PERIOD_S = 0.8e-9
DITHER_CHANGE_S = 0.4e-9  # the code moves half a period after each FREF edge, as in the logic
DITHER_WAVES = "tdc_dither.txt"
DITHER_NODE = "xdut.r0"


@dataclass
class Plan:
    phases_s: np.ndarray  # FDIV - FREF at the sources
    ref_rises_s: np.ndarray
    div_falls_s: np.ndarray
    stop_s: float

    @property
    def div_rises_s(self):
        return self.ref_rises_s + self.phases_s


def sweep_phases_ps(fine_step_ps=FINE_STEP_PS):
    """Source phases of the sweep in ps, in the order they are applied."""
    low = np.arange(-COARSE_SPAN_PS, FINE_LOW_PS, COARSE_STEP_PS)
    fine = np.arange(FINE_LOW_PS, FINE_HIGH_PS + 1e-9, fine_step_ps)
    high = np.arange(COARSE_SPAN_PS, FINE_HIGH_PS, -COARSE_STEP_PS)[::-1]
    return np.concatenate([low, fine, high]).astype(float)


def plan(phases_ps=None):
    """FREF rises and FDIV falls for each phase, as close together as the stages allow."""
    phases = (sweep_phases_ps() if phases_ps is None else np.asarray(phases_ps, dtype=float)) * 1e-12
    rises, falls = [], []
    start = FIRST_S
    for index, phase in enumerate(phases):
        fall = max(REACH_S + GUARD_S, phase + HIGH_MIN_S)
        rises.append(start)
        falls.append(start + fall)
        if index + 1 < phases.size:
            start += max(fall + REACH_S + GUARD_S + BROADEN_S, fall - phases[index + 1] + SETTLE_S,
                         REF_HIGH_S + SETTLE_S)
    return Plan(phases, np.array(rises), np.array(falls), start + REF_HIGH_S + TAIL_S)


def clock_node(stage):
    """The FREF line node that clocks a stage's flop inside the tdc cell."""
    if not 0 <= stage < STAGES:
        raise ValueError(f"no stage {stage}")
    return f"xdut.rl{stage - 16}" if stage >= 16 else f"xdut.re{16 - stage}"


def source(name, node, rises, falls, vdd, stop):
    """A pulse train as a behavioural source of time, held low after its last pulse."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise, 0.0), (rise + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0.0)]
    points.append((stop + 1e-9, 0.0))
    return f"{name} {node} 0 v=pwl(time, " + ", ".join(f"{when:.6e}, {level:.4g}" for when, level in points) + ")"


def dither_drivers(vdd, schedule):
    """Dither bits from sources through kit buffers, which give them real edges.

    schedule holds (time, code) pairs in time order; each code holds until the next.
    """
    lines = []
    for bit in range(DITHER_BITS):
        points = []
        for index, (when, code) in enumerate(schedule):
            level = vdd * ((code >> bit) & 1)
            if index:
                points.append((when, points[-1][1]))
                when += EDGE_S
            points.append((when, level))
        text = ", ".join(f"{when:.6e}, {level:.4g}" for when, level in points)
        if len(points) == 1:
            lines.append(f"vdth{bit} dth_src{bit} 0 {points[0][1]:.4g}")
        else:
            lines.append(f"bdth{bit} dth_src{bit} 0 v=pwl(time, {text})")
        lines.append(f"xbdth{bit} dth{bit} dth_src{bit} vdd vss sg13g2_buf_1")
    return lines


def vectors():
    return (["v(ref)", "v(div)"] + [f"v(q{stage})" for stage in range(STAGES)]
            + [f"v({clock_node(stage)})" for stage in range(STAGES)])


# DRIVERS AS IN THE TOP LEVEL
FREF_DRIVER = [
    "xrefa ref_n ref_src vdd vss sg13g2_inv_2",
    "xrefb ref ref_n vdd vss sg13g2_inv_4",
    "cwref ref vss 20f   ; FREF wire as in the top level",
]


def fdiv_driver(keeper):
    """div30's output inverter on div, fed from div_src, with its keeper's gate load where it is wanted."""
    lines = [
        "xdiva div_os div_src vdd vss sg13g2_inv_2",
        "xdivp div div_os vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
        "xdivn div div_os vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    ]
    if keeper:
        lines += [
            "xkeepp vdd div vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u",
            "xkeepn vss div vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u",
        ]
    return lines + ["cwdiv div vss 10f   ; FDIV wire as in the top level"]


def deck(header, netlist, vdd, sweep):
    """The transfer deck: the tdc cell driven and loaded as in the top level."""
    q = " ".join(f"q{stage}" for stage in range(STAGES))
    saved = " ".join(vectors())
    lines = [
        "TDC transfer over a swept FDIV phase",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* CLOCK SOURCES",
        "* A pwl voltage source would put a breakpoint on each of its corners, and the short steps after",
        "* them cost a third of the run, so the trains come from behavioural sources of time.",
        source("bref", "ref_src", sweep.ref_rises_s, sweep.ref_rises_s + REF_HIGH_S, vdd, sweep.stop_s),
        source("bdiv", "div_src", sweep.div_rises_s, sweep.div_falls_s, vdd, sweep.stop_s),
        "",
        "* FREF DRIVER",
        *FREF_DRIVER,
        "",
        "* FDIV DRIVER",
        "* div30's output inverter and its keeper gates, fed from a kit inverter in place of the slave gate",
        *fdiv_driver(keeper=True),
        "",
        "* DITHER AT ITS IDLE CODE",
        *dither_drivers(vdd, [(0.0, DITHER_IDLE)]),
        "",
        "* DEVICE UNDER TEST",
        f"xdut ref div {q} dth0 dth1 dth2 vdd vss tdc",
    ]
    lines += [f"cq{stage} q{stage} vss 3f" for stage in range(STAGES)]
    # A 10 ps step limit keeps the line timing within a ps of a 1 ps run.
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 10p {sweep.stop_s:.6e} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TRANSFER_WAVES} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dither_deck(header, netlist, vdd):
    """FREF edges through the tdc cell, one at each dither code, with FDIV held low."""
    q = " ".join(f"q{stage}" for stage in range(STAGES))
    rises = FIRST_S + DITHER_PERIOD_S * np.arange(len(DITHER_ORDER))
    stop = rises[-1] + DITHER_PERIOD_S
    schedule = [(0.0, DITHER_ORDER[0])]
    schedule += [(rise + DITHER_CHANGE_S, code) for rise, code in zip(rises, DITHER_ORDER[1:])]
    saved = f"v(ref) v({DITHER_NODE})"
    lines = [
        "TDC reference delay at each dither code",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* FREF",
        source("bref", "ref_src", rises, rises + REF_HIGH_S, vdd, stop),
        *FREF_DRIVER,
        "",
        "* FDIV HELD LOW",
        "vdiv div_src 0 0",
        *fdiv_driver(keeper=False),
        "",
        "* DITHER CODES",
        *dither_drivers(vdd, schedule),
        "",
        "* DEVICE UNDER TEST",
        f"xdut ref div {q} dth0 dth1 dth2 vdd vss tdc",
    ]
    lines += [f"cq{stage} q{stage} vss 3f" for stage in range(STAGES)]
    # Sub-steps near 1 ps need a finer step than the transfer's.
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 5p {stop:.6e} 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DITHER_WAVES} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dither_delays(wave, vdd):
    """Delay of the FREF edge at each dither code (0..7) against the idle code, in seconds.

    The delay is taken from the ref pin to the node that feeds both lead cells. The idle code is
    applied twice, and the two must agree within DITHER_REPEAT_S.
    """
    node = f"v({DITHER_NODE})"
    for name in ("time", "v(ref)", node):
        if name not in wave:
            raise WaveError(f"no vector {name}")
    time = wave["time"]
    level = vdd / 2
    ref = crossings(time, wave["v(ref)"], level, "rise")
    out = crossings(time, wave[node], level, "rise")
    count = len(DITHER_ORDER)
    if ref.size != count or out.size != count:
        raise WaveError(f"{ref.size} FREF edges and {out.size} edges at {DITHER_NODE}, {count} planned")
    delays = out - ref
    if np.any(delays <= 0) or np.any(delays > DITHER_CHANGE_S):
        raise WaveError("an edge at the lead cells does not follow its FREF edge")
    measured = {}
    for code, delay in zip(DITHER_ORDER[1:], delays[1:]):
        if code in measured and abs(measured[code] - delay) > DITHER_REPEAT_S:
            raise WaveError(f"code {code} gives {abs(measured[code] - delay) * 1e12:.2f} ps apart on repeat")
        measured.setdefault(code, delay)
    if sorted(measured) != list(range(DITHER_CODES)):
        raise WaveError("not every dither code was measured")
    return np.array([measured[code] - measured[DITHER_IDLE] for code in range(DITHER_CODES)])


def dither_figures(delays_s, step_s):
    """Mean sub-step, the span of all codes in TDC steps, and the worst sub-step against the mean."""
    delays = np.asarray(delays_s, dtype=float)
    if delays.shape != (DITHER_CODES,) or not np.all(np.isfinite(delays)):
        raise WaveError("the dither delays must be one finite number a code")
    if not step_s > 0:
        raise WaveError("no TDC step to scale the dither by")
    substeps = np.diff(delays)
    mean = (delays[-1] - delays[0]) / (DITHER_CODES - 1)
    if mean <= 0:
        raise WaveError("the dither delay does not grow with the code")
    return {"dither_substep_ps": mean * 1e12,
            "dither_span_steps": DITHER_CODES * mean / step_s,
            "dither_substep_error": float(np.max(np.abs(substeps / mean - 1)))}


def run_dither(header, netlist, vdd, folder):
    """Write and run the dither deck; return the delays against the idle code and the CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        spice.write_spiceinit(folder, ["set norefvalue"])
    path = folder / "tdc_dither.sp"
    path.write_text(dither_deck(Path(header).resolve(), Path(netlist).resolve(), float(vdd)))
    _, seconds = spice.run(path, folder, outputs=[DITHER_WAVES])
    return dither_delays(read_wrdata(folder / DITHER_WAVES), float(vdd)), seconds


def read_words(wave, vdd, sweep):
    """Pin phases (s) and words (events x stages) of a transfer run.

    Each stage's bit is read when its own clock falls after the event's edge, because the next
    event has entered the lines before the far stages decide. A stage whose clock does not carry
    every event, as when its line swallows the short pulses, reads UNREAD throughout.
    """
    for name in ["time"] + vectors():
        if name not in wave:
            raise WaveError(f"no vector {name}")
    time = wave["time"]
    level = vdd / 2
    count = sweep.phases_s.size
    ref = crossings(time, wave["v(ref)"], level, "rise")
    div = crossings(time, wave["v(div)"], level, "rise")
    if ref.size != count or div.size != count:
        raise WaveError(f"{ref.size} FREF and {div.size} FDIV edges at the pins, {count} planned")
    phases = div - ref
    slip = np.abs(phases - sweep.phases_s)
    if np.max(slip) > SKEW_MAX_S:
        raise WaveError(f"a pin phase is {np.max(slip) * 1e12:.1f} ps off the planned one")

    words = np.zeros((count, STAGES), dtype=int)
    for stage in range(STAGES):
        node = wave[f"v({clock_node(stage)})"]
        rises = crossings(time, node, level, "rise")
        falls = crossings(time, node, level, "fall")
        after = np.searchsorted(falls, rises)
        if rises.size != count or after[-1] >= falls.size or np.any(falls[after[:-1]] > rises[1:]):
            words[:, stage] = UNREAD
            continue
        reads = falls[after]
        words[:, stage] = np.interp(reads, time, wave[f"v(q{stage})"]) > level
    return phases, words


def codes_of(words):
    """Number of ones in each word, unread stages left out."""
    return (np.asarray(words) == 1).sum(axis=1)


def unread(words):
    """Stages that read UNREAD."""
    return [stage for stage in range(STAGES) if np.any(np.asarray(words)[:, stage] == UNREAD)]


def bubbles(words):
    """Number of words that are not a thermometer (ones from q0 up) over the stages read."""
    words = np.asarray(words)
    read = [stage for stage in range(STAGES) if stage not in unread(words)]
    ones = words[:, read] == 1
    thermometer = np.arange(len(read))[None, :] < ones.sum(axis=1)[:, None]
    return int(np.count_nonzero(np.any(ones != thermometer, axis=1)))


def thresholds(phases, codes):
    """Input at each code boundary k (between codes k - 1 and k), for k = 1..STAGES.

    The boundary is the midpoint between the latest input that reads below k and the earliest that
    reads k or more. Each entry is (boundary, bracket), the bracket being the distance between those
    two inputs. Boundaries the sweep never crosses are left out.
    """
    found = {}
    for boundary in range(1, STAGES + 1):
        below = phases[codes < boundary]
        above = phases[codes >= boundary]
        if below.size and above.size:
            found[boundary] = ((below.max() + above.min()) / 2, abs(above.min() - below.max()))
    return found


def step_ps(phases, codes):
    """Mean input span per resolvable level inside the fixed window -64..+64 ps.

    step_ps = 128 ps / (number of distinct codes seen in the window - 1). It equals dt for a
    working TDC and grows without bound when the stages stop resolving. The window must be swept
    at SWEEP_STEP_PS or finer from end to end, and at least two codes must be seen in it.
    """
    inside = np.abs(phases) <= WINDOW_PS + 1e-6
    swept = np.sort(phases[inside])
    if swept.size < 2 or swept[0] > -WINDOW_PS + SWEEP_STEP_PS or swept[-1] < WINDOW_PS - SWEEP_STEP_PS:
        raise WaveError("the sweep does not cover the -64..+64 ps window")
    if np.max(np.diff(swept)) > SWEEP_STEP_PS * 1.25:
        raise WaveError(f"the window is swept with a gap of {np.max(np.diff(swept)):.2f} ps")
    levels = np.unique(codes[inside]).size
    if levels < 2:
        raise WaveError("one code across the whole window, no step can be given")
    return 2 * WINDOW_PS / (levels - 1)


def check_sign(phases, codes):
    """Fail unless the code rises as FDIV moves later, over every point of the sweep."""
    if np.ptp(codes) == 0:
        raise WaveError("the code never changes across the sweep")
    if np.polyfit(phases, codes, 1)[0] <= 0:
        raise WaveError("the code falls as FDIV gets later, so the sign of the word is swapped")


def lsb_fit_ps(phases, codes):
    """Least-squares LSB: 1 / slope of the code against the input over unsaturated points."""
    keep = (codes > 0) & (codes < STAGES)
    if keep.sum() < 2 or np.ptp(phases[keep]) == 0:
        raise WaveError("too few unsaturated points for a fit")
    slope = np.polyfit(phases[keep], codes[keep], 1)[0]
    if slope <= 0:
        raise WaveError("the unsaturated codes fall as FDIV gets later")
    return 1 / slope


def linearity(bounds, lsb):
    """Worst DNL and INL in LSB over the boundaries the fine sweep resolves.

    Only boundaries inside the window and bracketed within 1.25 sweep steps count. Each width
    between two such neighbours gives a DNL. INL is the distance of each boundary from a line of
    slope lsb through their centroid.
    """
    inside = {k: value for k, (value, bracket) in bounds.items()
              if abs(value) < WINDOW_PS and bracket <= 1.25 * SWEEP_STEP_PS}
    pairs = [(inside[k + 1] - inside[k]) for k in inside if k + 1 in inside]
    if not pairs:
        raise WaveError("no two neighbouring boundaries resolved inside the window")
    dnl = max(abs(width / lsb - 1) for width in pairs)
    index = np.array(sorted(inside), dtype=float)
    value = np.array([inside[k] for k in sorted(inside)])
    residual = value - value.mean() - lsb * (index - index.mean())
    return dnl, float(np.max(np.abs(residual)) / lsb)


def stage_thresholds(phases, words):
    """Threshold and bracket (s) of each stage's own bit, NaN where it is not resolved.

    The threshold is the midpoint between the latest input at which the bit reads 0 and the earliest
    at which it reads 1; a bit that reads 1 below an input where it reads 0 by more than two sweep
    steps does not switch once. Thresholds are taken outward from stage 16 while they do not fall
    back, so a stage beyond the sweep stops its half-line. Such a stage can show a clean but false
    switch, because its clock then meets another event's FDIV pulse.
    """
    phases = np.asarray(phases, dtype=float)
    places = np.full(STAGES, np.nan)
    brackets = np.full(STAGES, np.nan)
    for stage in range(STAGES):
        bit = np.asarray(words)[:, stage]
        if bit.min() == bit.max() or bit.min() == UNREAD:
            continue
        last_zero = phases[bit == 0].max()
        first_one = phases[bit == 1].min()
        if last_zero - first_one > 2 * SWEEP_STEP_PS * 1e-12 + 1e-15:
            continue
        places[stage] = (last_zero + first_one) / 2
        brackets[stage] = abs(last_zero - first_one)

    middle = ZERO_CODE - 1
    for order in (range(middle + 1, STAGES), range(middle - 1, -1, -1)):
        previous = middle
        for stage in order:
            if not (places[stage] - places[previous]) * (stage - previous) >= 0:
                places[stage] = brackets[stage] = np.nan
            previous = stage
    return places, brackets


def analyse(phases, words):
    """Transfer figures from pin phases (s) and words, in seconds and LSB.

    step_s is the least-squares slope of the resolved thresholds against the stage, dnl the width of
    each code between neighbouring thresholds less one step, inl each threshold's distance from that
    line. A stage whose threshold lies outside the sweep, as in a TDC with a much larger step, is
    placed on that line and listed under "extrapolated". Stages 15 to 17 must be resolved.
    """
    phases = np.asarray(phases, dtype=float)
    words = np.asarray(words, dtype=int)
    if phases.ndim != 1 or words.shape != (phases.size, STAGES):
        raise WaveError("phases and words do not match")
    check_sign(phases, codes_of(words))
    places, brackets = stage_thresholds(phases, words)
    resolved = np.isfinite(places)
    if not resolved[ZERO_CODE - 2:ZERO_CODE + 1].all():
        raise WaveError("the stages around zero input do not switch once across the sweep")
    index = np.arange(STAGES)
    step, intercept = np.polyfit(index[resolved], places[resolved], 1)
    places = np.where(resolved, places, intercept + step * index)
    result = {
        "thresholds_s": places.tolist(),
        "brackets_s": brackets.tolist(),
        "extrapolated": index[~resolved].tolist(),
        "step_s": float(step),
        "offset_s": float(places[ZERO_CODE - 1]),
        "bubbles": bubbles(words),
        "unread": unread(words),
    }
    if step > 0:
        result["dnl"] = (np.diff(places) / step - 1).tolist()
        result["inl"] = ((places - intercept - step * index) / step).tolist()
    return result


def bench_figures(phases, words):
    """Figures of the TDC bench; those that need working stages are left out of a broken TDC."""
    phases_ps = np.asarray(phases) * 1e12
    codes = codes_of(words)
    check_sign(phases_ps, codes)
    figures = {"step_ps": step_ps(phases_ps, codes), "events": phases_ps.size, "bubbles": bubbles(words),
               "unread": len(unread(words))}
    bounds = thresholds(phases_ps, codes)
    if ZERO_CODE not in bounds:
        raise WaveError(f"the sweep never crosses the boundary below code {ZERO_CODE}")
    figures["offset_ps"] = bounds[ZERO_CODE][0]
    notes = []
    try:
        result = analyse(phases, words)
        places = np.array(result["thresholds_s"]) * 1e12
        for name, stage in (("range_lo_ps", 0), ("range_hi_ps", STAGES - 1)):
            if stage not in result["extrapolated"]:
                figures[name] = places[stage]
        figures["unresolved"] = len(result["extrapolated"])
        if result["extrapolated"]:
            notes.append(f"stages {result['extrapolated']} do not switch once inside the sweep")
        lsb = lsb_fit_ps(phases_ps, codes)
        dnl, inl = linearity(bounds, lsb)
        figures.update(lsb_fit_ps=lsb, dnl_max_lsb=dnl, inl_max_lsb=inl)
    except WaveError as error:
        notes.append(f"no range, LSB fit or linearity: {error}")
    if notes:
        figures["note"] = "; ".join(notes)
    return figures


def run_both(header, netlist, vdd, folder, sweep=None):
    """The transfer and dither runs side by side; returns run_transfer's and run_dither's results.

    Both runs share the folder's .spiceinit, so it is written before either starts.
    """
    for path in (header, netlist):
        if not Path(path).is_file():
            raise WaveError(f"{path}: no such file")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        spice.write_spiceinit(folder, ["set norefvalue"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        transfer_run = pool.submit(run_transfer, header, netlist, vdd, folder, sweep)
        dither_run = pool.submit(run_dither, header, netlist, vdd, folder)
        return transfer_run.result(), dither_run.result()


def run_transfer(header, netlist, vdd, folder, sweep=None):
    """Write and run the transfer deck; return the pin phases, the words and the CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sweep = plan() if sweep is None else sweep
    for path in (header, netlist):
        if not Path(path).is_file():
            raise WaveError(f"{path}: no such file")
    if not (folder / ".spiceinit").exists():
        spice.write_spiceinit(folder, ["set norefvalue"])
    path = folder / "tdc_transfer.sp"
    path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), float(vdd), sweep))
    _, seconds = spice.run(path, folder, outputs=[TRANSFER_WAVES])
    phases, words = read_words(read_wrdata(folder / TRANSFER_WAVES), float(vdd), sweep)
    return phases, words, seconds


def transfer(header, netlist, vdd, folder):
    """The TDC transfer on transistors as the top level drives it.

    Returns thresholds_s (32, FDIV - FREF at which q[k] turns 1, positive = FDIV late), brackets_s
    (the sweep's resolution at each), extrapolated (stages placed on the fitted line), step_s,
    offset_s (16 to 17 ones), dnl and inl in LSB, bubbles (non-thermometer words), unread (stages
    whose clock lost events), dither_s and dither_0_s to dither_7_s (the FREF delay of each dither
    code against the idle code, at which the sweep is made) and cpu_s of both runs. The events overlap; against isolated events at the top
    level's 8 ns cycle the offset agreed at tt and came 2.2 ps late at ss.
    """
    (phases, words, seconds), (delays, dither_seconds) = run_both(header, netlist, vdd, folder)
    result = analyse(phases, words)
    result["dither_s"] = delays.tolist()
    for code, delay in enumerate(delays):
        result[f"dither_{code}_s"] = float(delay)
    result["cpu_s"] = seconds + dither_seconds
    return result


def events(wave, vdd):
    """(phase_ps, code) for each full FREF cycle of a slow sweep whose word is read at the next FREF edge.

    Kept for benches that run one event a cycle. The phase is FDIV - FREF at the pins.
    """
    for name in ("time", "v(ref)", "v(div)"):
        if name not in wave:
            raise WaveError(f"no vector {name}")
    bits = [f"v(q{index})" for index in range(STAGES)]
    missing = [name for name in bits if name not in wave]
    if missing:
        raise WaveError(f"no vector {missing[0]}")
    time = wave["time"]
    level = vdd / 2
    rises = crossings(time, wave["v(ref)"], level, "rise")
    div_rises = crossings(time, wave["v(div)"], level, "rise")
    if rises.size < 2:
        raise WaveError("fewer than two FREF edges")
    found = []
    for start, end in zip(rises[:-1], rises[1:]):
        near = div_rises[np.abs(div_rises - start) < (end - start) / 2]
        if near.size != 1:
            raise WaveError(f"{near.size} FDIV edges near the FREF edge at {start * 1e9:.3f} ns")
        word = tuple(int(np.interp(end, time, wave[name]) > level) for name in bits)
        found.append(Event((near[0] - start) * 1e12, word))
    return found


@dataclass
class Event:
    phase_ps: float
    word: tuple  # q0 first

    @property
    def code(self):
        return sum(self.word)


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"tdc: {' '.join(missing)} not set", file=sys.stderr)
        return 1
    header, netlist, folder, vdd = (os.environ[name] for name in names)
    try:
        # The bench's window check needs a finer sweep than the loop's and the model's fits.
        sweep = plan(sweep_phases_ps(BENCH_FINE_STEP_PS))
        (phases, words, seconds), (delays, dither_seconds) = run_both(header, netlist, float(vdd), folder, sweep)
        figures = bench_figures(phases, words)
        step = analyse(phases, words)["step_s"]
        figures.update(dither_figures(delays, step))
        seconds += dither_seconds
    except (WaveError, spice.SpiceError, ValueError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1
    note = figures.pop("note", None)
    figures["cpu_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if note:
        print(f"tdc: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
