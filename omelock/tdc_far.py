"""Sign of the TDC word with FDIV far outside the TDC's range."""

import os
import sys
from pathlib import Path

import numpy as np

from omelock import waves

STAGES = 32
SEARCH_DRIFT = 3e-9  # largest drift the band search may leave, which the sign must survive
SAMPLE_DELAY = 4e-9  # the logic reads the word on the FREF falling edge


def events(data, vdd):
    """(offset, ones) for every FREF edge that has an FDIV edge within 4 ns of it.

    offset is FDIV - FREF at the TDC pins (positive: FDIV late), ones the number of q bits high
    at the following FREF falling edge.
    """
    reference = waves.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    divided = waves.crossings(data["time"], data["v(div)"], vdd / 2, "rise")
    if reference.size == 0 or divided.size == 0:
        raise waves.WaveError("no FREF or FDIV edge in the run")
    names = [f"v(q{stage})" for stage in range(STAGES)]
    missing = [name for name in names if name not in data]
    if missing:
        raise waves.WaveError("missing TDC outputs: " + " ".join(missing))
    found = []
    for edge in reference:
        near = divided[np.abs(divided - edge) < 4e-9]
        if near.size != 1:
            continue
        when = edge + SAMPLE_DELAY
        if when > data["time"][-1]:
            raise waves.WaveError("the run ends before a word could be read")
        ones = sum(int(np.interp(when, data["time"], data[name]) > vdd / 2) for name in names)
        found.append((float(near[0] - edge), ones))
    return found


def decide_s(data, vdd):
    """Latest q crossing after a FREF edge that has an FDIV edge near it, while FREF is still high."""
    reference = waves.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    divided = waves.crossings(data["time"], data["v(div)"], vdd / 2, "rise")
    latest = None
    for edge in reference:
        if not np.any(np.abs(divided - edge) < 4e-9):
            continue
        inside = (data["time"] > edge) & (data["time"] < edge + SAMPLE_DELAY)
        for stage in range(STAGES):
            moves = waves.crossings(data["time"][inside], data[f"v(q{stage})"][inside], vdd / 2, "both")
            if moves.size:
                latest = max(latest or 0.0, moves[-1] - edge)
    if latest is None:
        raise waves.WaveError("no q bit moves after a FREF edge")
    return latest


def judge(found, drift=SEARCH_DRIFT):
    """Whether every event up to the search drift reads saturated with the right sign, and how far that holds."""
    if not found:
        raise waves.WaveError("no FDIV event near a FREF edge")
    right = {offset: (ones == STAGES if offset > 0 else ones == 0) for offset, ones in found}
    reach = 0.0
    for magnitude in sorted({round(abs(offset), 12) for offset in right}):
        if not all(ok for offset, ok in right.items() if abs(offset) <= magnitude + 1e-12):
            break
        reach = magnitude
    covered = [abs(offset) for offset in right if abs(offset) >= drift * 0.9]
    if not covered:
        raise waves.WaveError("no event reaches the search drift")
    sign_ok = all(right[offset] for offset in right if abs(offset) <= drift * 1.05)
    return int(sign_ok), reach


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not np.isfinite(vdd):
            raise waves.WaveError("SIGNOFF_VDD is not set")
        data = waves.read_wrdata(folder / "tdc_far.txt")
        found = events(data, vdd)
        sign_ok, reach = judge(found)
        decide = decide_s(data, vdd)
    except waves.WaveError as error:
        print(f"tdc_far: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"far_events = {len(found)}")
    print(f"far_sign_ok = {sign_ok}")
    print(f"far_reach_ns = {reach * 1e9:.3f}")
    print(f"decide_ns = {decide * 1e9:.3f}")


if __name__ == "__main__":
    main()
