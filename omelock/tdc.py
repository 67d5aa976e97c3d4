"""Vernier TDC transfer, step and linearity from the TDC bench waveforms.

The word is a thermometer in which q_i is 1 when the FDIV edge comes later than stage i's
threshold, so the code (the number of ones) rises as FDIV moves later. The thresholds sit at
(i - 16) dt, which puts FDIV - FREF = 0 on the boundary between codes 16 and 17.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from omelock.waves import WaveError, crossings, read_wrdata

STAGES = 32
ZERO_CODE = 17
WINDOW_PS = 64.0
SWEEP_STEP_PS = 2.0
TRANSFER_FILES = ("tdc_coarse.txt", "tdc_fine.txt")
HOLD_FILE = "tdc_hold.txt"


@dataclass
class Event:
    phase_ps: float  # FDIV - FREF at the TDC pins
    word: tuple  # q0 first
    decide_ns: float  # last q crossing after the FREF edge, 0 when no bit moved

    @property
    def code(self):
        return sum(self.word)


def events(wave, vdd):
    """One Event for every full FREF cycle in a waveform table.

    The word is read at the end of the cycle, at the next FREF rising edge, which is no earlier
    than the logic reads it. The decide time covers the whole cycle, so a bit that fails to hold
    shows up as a late decision.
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

        word = []
        settle = 0.0
        inside = (time > start) & (time < end)
        for name in bits:
            word.append(int(np.interp(end, time, wave[name]) > level))
            moves = crossings(time[inside], wave[name][inside], level, "both") if inside.sum() > 1 else []
            if len(moves):
                settle = max(settle, moves[-1] - start)
        found.append(Event((near[0] - start) * 1e12, tuple(word), settle * 1e9))
    return found


def read_events(folder, vdd):
    """Events of the transfer runs and of the hold run of one bench folder."""
    transfer = []
    for name in TRANSFER_FILES:
        transfer += events(read_wrdata(Path(folder) / name), vdd)
    return transfer, events(read_wrdata(Path(folder) / HOLD_FILE), vdd)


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


def measure(found, hold=()):
    """Figures of the TDC bench from its transfer events and its hold events.

    When the transfer has no usable slope (every stage flips at once), lsb_fit_ps, dnl_max_lsb and
    inl_max_lsb are left out and the reason is kept under "note".
    """
    phases = np.array([event.phase_ps for event in found])
    codes = np.array([event.code for event in found])
    check_sign(phases, codes)
    bounds = thresholds(phases, codes)
    for boundary in (1, ZERO_CODE, STAGES):
        if boundary not in bounds:
            raise WaveError(f"the sweep never crosses the boundary below code {boundary}")
    decide = max(event.decide_ns for event in [*found, *hold])
    figures = {
        "step_ps": step_ps(phases, codes),
        "offset_ps": bounds[ZERO_CODE][0],
        "range_lo_ps": bounds[1][0],
        "range_hi_ps": bounds[STAGES][0],
        "decide_ns": decide,
    }
    try:
        lsb = lsb_fit_ps(phases, codes)
        dnl, inl = linearity(bounds, lsb)
    except WaveError as error:
        figures["note"] = f"no LSB fit and no linearity: {error}"
        return figures
    figures.update(lsb_fit_ps=lsb, dnl_max_lsb=dnl, inl_max_lsb=inl)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("tdc: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        figures = measure(*read_events(folder, float(vdd)))
    except (WaveError, ValueError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1
    note = figures.pop("note", None)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if note:
        print(f"tdc: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
