"""Post-processing of the clk pulse bench: the shortest pulse in each window that the deck wrote."""

import os
import sys
from pathlib import Path

from .measure import WaveformError, read_table, shortest_pulse

# windows of the deck: en dropped twice in the fast range, then the range changed while disabled
WINDOWS = {"en_drop_ns": (0.35e-6, 6.95e-6), "range_ns": (7.45e-6, 24e-6)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table((folder / "pulse.txt").read_text())
        for name, (start, stop) in WINDOWS.items():
            width = shortest_pulse(table["time"], table["v(clk)"], vdd / 2, start, stop)
            print(f"{name} = {width * 1e9:.3f}")
    except (KeyError, OSError, WaveformError) as error:
        print(f"pulse bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
