"""Range-change bench: the deck benches/range.sp, run as a command bench, then the shortest clk pulse
around each change of range while running, and how many periods pass before the period settles in
the new range.

The deck is one transient of 60 us. Run as a plain deck it would fall under signoff's 30-minute
time-out of a deck, which its run at the fast corner nears when the machine is loaded, so it runs
here under the bench's own time-out (`minutes` in signoff/lectro.toml), with the same header,
netlist and logic as the other whole-oscillator runs.
"""

import re
import subprocess
import sys

from .measure import WaveformError, crossings, periods, read_table, rising_edges, shortest_pulse
from .simulate import ROOT, SimulationError, Setting, log_problems, top_level

DECK = ROOT / "benches" / "range.sp"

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


def deck(setting):
    """The range deck with its include of the top level replaced by this corner's header, the cells'
    netlist and the top level with the logic's wrapper."""
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"(?i)\.include\s+\S*circuits/lectro\.spice\s*$", line.strip())]
    if len(body) != len(lines) - 2:
        raise SimulationError(f"{DECK} does not include circuits/lectro.spice once")
    return "\n".join([f"* {lines[0].lstrip('* ')}", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                      top_level(setting.folder, "range"), *body]) + "\n"


def simulate(setting):
    """Run the deck in the bench's folder; its waveform, range.txt, is left there."""
    (setting.folder / "range.txt").unlink(missing_ok=True)
    (setting.folder / "range.sp").write_text(deck(setting))
    log = setting.folder / "range.log"
    with log.open("w") as output:
        run = subprocess.run(["ngspice", "-b", "range.sp"], cwd=setting.folder, stdout=output, stderr=subprocess.STDOUT)
    problems = log_problems(log.read_text())
    if run.returncode or problems:
        raise SimulationError(f"ngspice failed in range: {(problems or ['exit code %d' % run.returncode])[0]}; see range.log")


def main():
    try:
        setting = Setting()
        simulate(setting)
        found = figures(read_table((setting.folder / "range.txt").read_text()), setting.vdd)
    except (OSError, SimulationError, WaveformError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
