import os
import sys
from pathlib import Path

from omelock import dco, waves

TOP_FILE = "dco_hold_%d_%d_%d.txt" % (dco.TOP, 2**dco.ACQ_BITS - 1, dco.TRK_UNITS)


def top_frequency(path):
    """Frequency of one hold run over the DCO bench's check window, 8 ns after the step time."""
    return waves.finite(dco.check_frequency(dco.read_wave(path)), "fmax")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        frequency = top_frequency(Path(folder) / TOP_FILE)
    except waves.WaveError as error:
        print(f"dco_top: {error}", file=sys.stderr)
        return 1
    print(f"fmax_ghz = {frequency / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
