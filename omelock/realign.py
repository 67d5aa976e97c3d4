import os
import sys
from pathlib import Path

import numpy as np

from omelock import waves

PHASES = 6
CYCLES = 30
LATER_PERIODS = 1


def realignment_edges(fref_rises, fref_falls, arm_rise):
    """The FREF rising edge that realigns the divider, and the one after it.

    The divider is armed on the first FREF falling edge after arm rises, and
    presets itself from the FREF rising edge that follows.
    """
    falls = np.asarray(fref_falls)[np.asarray(fref_falls) > arm_rise]
    if falls.size == 0:
        raise waves.WaveError("no FREF falling edge after arm")
    rises = np.asarray(fref_rises)[np.asarray(fref_rises) > falls[0]]
    if rises.size < 2:
        raise waves.WaveError("fewer than two FREF rising edges after the arming edge")
    return rises[0], rises[1]


def first_edge(fdiv_rises, realign, following):
    """Time of the first FDIV rising edge that answers the realigning FREF edge.

    Edges in the first half reference period after the realigning edge come
    before the preset has taken effect and are not counted.
    """
    start = realign + (following - realign) / 2
    later = np.asarray(fdiv_rises)[np.asarray(fdiv_rises) > start]
    if later.size == 0:
        raise waves.WaveError("no FDIV rising edge after the realignment")
    return later[0]


def cycle_counts(fdiv_rises, ck_rises):
    """Clock rising edges in each FDIV period, from each FDIV rising edge to the next."""
    ck_rises = np.asarray(ck_rises)
    fdiv_rises = np.asarray(fdiv_rises)
    return [int(np.count_nonzero((ck_rises >= start) & (ck_rises < end)))
            for start, end in zip(fdiv_rises[:-1], fdiv_rises[1:])]


def duties(fdiv_rises, fdiv_falls):
    """High fraction of each FDIV period; None for a period without exactly one falling edge."""
    fdiv_falls = np.asarray(fdiv_falls)
    result = []
    for start, end in zip(fdiv_rises[:-1], fdiv_rises[1:]):
        falls = fdiv_falls[(fdiv_falls > start) & (fdiv_falls < end)]
        result.append((falls[0] - start) / (end - start) if falls.size == 1 else None)
    return result


def mean_current(time, current, start, end):
    """Average of a supply current over [start, end]."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise waves.WaveError("no current samples in the measuring window")
    return np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def measure(data, level):
    """Figures of one phase of the sweep from its waveforms."""
    for name in ("time", "v(fref)", "v(arm)", "v(ck_i)", "v(fdiv)", "i(vmdiv)"):
        if name not in data:
            raise waves.WaveError(f"no vector {name}")
    time = data["time"]
    arm = waves.crossings(time, data["v(arm)"], level, "rise")
    if arm.size == 0:
        raise waves.WaveError("arm never rises")
    fref_rises = waves.crossings(time, data["v(fref)"], level, "rise")
    fref_falls = waves.crossings(time, data["v(fref)"], level, "fall")
    realign, following = realignment_edges(fref_rises, fref_falls, arm[0])
    fdiv_rises = waves.crossings(time, data["v(fdiv)"], level, "rise")
    first = first_edge(fdiv_rises, realign, following)
    fdiv_rises = fdiv_rises[fdiv_rises >= first]
    if fdiv_rises.size < LATER_PERIODS + 1:
        raise waves.WaveError(f"fewer than {LATER_PERIODS} FDIV periods after the first edge")
    ck_rises = waves.crossings(time, data["v(ck_i)"], level, "rise")
    counts = cycle_counts(fdiv_rises, ck_rises)
    high = duties(fdiv_rises, waves.crossings(time, data["v(fdiv)"], level, "fall"))
    return {
        "offset": first - following,
        "count_ok": all(count == CYCLES for count in counts) and None not in high,
        "duty": [value for value in high if value is not None],
        "current": mean_current(time, data["i(vmdiv)"], fdiv_rises[0], fdiv_rises[-1]),
    }


def summary(results):
    """Worst figures over the phases of the sweep."""
    if not results:
        raise waves.WaveError("no phases to summarise")
    offsets = [result["offset"] for result in results]
    duty = [value for result in results for value in result["duty"]]
    if not duty:
        raise waves.WaveError("no FDIV period with a single falling edge")
    return {
        "first_edge_ps": max(abs(value) for value in offsets) * 1e12,
        "first_edge_min_ps": min(offsets) * 1e12,
        "first_edge_max_ps": max(offsets) * 1e12,
        "count_ok": int(all(result["count_ok"] for result in results)),
        "duty_pct": max(duty, key=lambda value: abs(value - 0.5)) * 100,
        "current_ua": max(result["current"] for result in results) * 1e6,
    }


def run(folder, level, phases=PHASES):
    """Figures of a whole sweep written into folder."""
    folder = Path(folder)
    results = []
    for phase in range(phases):
        results.append(measure(waves.read_wrdata(folder / f"realign_{phase}.txt"), level))
    return summary(results)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("realign: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        figures = run(folder, float(vdd) / 2)
    except (waves.WaveError, ValueError) as error:
        print(f"realign: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
