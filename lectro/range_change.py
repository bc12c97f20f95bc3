"""Post-processing of the range-change bench: the shortest clk pulse around each change of range
while running, and how many periods pass before the period settles in the new range."""

import os
import sys
from pathlib import Path

from .measure import WaveformError, crossings, periods, read_table, rising_edges, shortest_pulse

# windows of the deck: rng follows the range pin at the second clk rising edge after it
TO_SLOW = (5.0e-6, 40.0e-6)
TO_FAST = (40.0e-6, 60.0e-6)
TOLERANCE = 0.01


def periods_to_settle(edges, switched, stop, tolerance=TOLERANCE):
    """Periods that begin after `switched` and lie outside `tolerance` of the settled period
    before the first one from which every period is inside it. The settled period is the last
    whole period before `stop`."""
    inside = [edge for edge in edges if switched <= edge <= stop]
    lengths = periods(inside)
    if len(lengths) < 3:
        raise WaveformError(f"{len(lengths)} whole periods after the change of range, and 3 are needed")
    settled = lengths[-1]
    count = len(lengths)
    while count and abs(lengths[count - 1] / settled - 1) <= tolerance:
        count -= 1
    return count


def figures(table, vdd):
    time, clk, rng = table["time"], table["v(clk)"], table["v(xdut.rng)"]
    edges = rising_edges(time, clk, vdd / 2)
    switches = {}
    for name, (start, stop) in (("slow", TO_SLOW), ("fast", TO_FAST)):
        switched = [edge for edge in crossings(time, rng, vdd / 2) if start <= edge <= stop]
        if len(switched) != 1:
            raise WaveformError(f"rng changed {len(switched)} times between {start:.4g} s and {stop:.4g} s, and once is expected")
        switches[name] = switched[0]

    # The slow range runs on until rng changes back, up to two slow periods after the pin, and
    # at the slow corner the pin's own window holds only two or three of its periods.
    ends = {"slow": switches["fast"], "fast": TO_FAST[1]}
    found = {}
    for name, (start, _) in (("slow", TO_SLOW), ("fast", TO_FAST)):
        found[f"to_{name}_pulse_ns"] = shortest_pulse(time, clk, vdd / 2, start, ends[name]) * 1e9
        found[f"to_{name}_periods"] = periods_to_settle(edges, switches[name], ends[name])
    found["pulse_ns"] = min(found["to_slow_pulse_ns"], found["to_fast_pulse_ns"])
    found["settle_periods"] = max(found["to_slow_periods"], found["to_fast_periods"])
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(read_table((folder / "range.txt").read_text()), vdd)
    except (KeyError, OSError, WaveformError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
