"""The datasheet's tables of figures, printed in Markdown from one sign-off run.

Usage: python3 -m lectro.tables RUN_FOLDER, such as build/signoff/lectro/spec
"""

import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# row of the run, what the datasheet calls it, limit, source, digits, unit
ROWS = [
    ("untrimmed_fast", "Untrimmed frequency, fast range, reset code", "1.08 to 1.32 MHz at tt", "extracted", 4, " MHz"),
    ("untrimmed_slow", "Untrimmed frequency, slow range, reset code", "135 to 165 kHz at tt", "extracted", 2, " kHz"),
    ("clock_runs", "Output swing, smaller range", "at least 90% of vdd", "extracted", 1, "%"),
    ("trim_reach_fast", "Trim reach, fast range (best code)", "at most 1%", "extracted", 2, "%"),
    ("trim_reach_slow", "Trim reach, slow range (best code)", "at most 1%", "extracted", 2, "%"),
    ("trim_span_fast_down", "Trim span down, fast range", "at least 20%", "extracted", 1, "%"),
    ("trim_span_fast_up", "Trim span up, fast range", "at least 20%", "extracted", 1, "%"),
    ("trim_step_fast", "Largest trim step, fast range", "at most 1.5%", "extracted", 3, "%"),
    ("trim_span_slow_down", "Trim span down, slow range", "at least 20%", "extracted", 1, "%"),
    ("trim_span_slow_up", "Trim span up, slow range", "at least 20%", "extracted", 1, "%"),
    ("trim_step_slow", "Largest trim step, slow range", "at most 1.5%", "extracted", 3, "%"),
    ("drift_fast", "Drift after trim, fast range, -20 to 85 C, 1.62 to 1.98 V", "at most 1.5%", "extracted", 2, "%"),
    ("drift_slow", "Drift after trim, slow range", "at most 1.0%", "extracted", 2, "%"),
    ("offset_a", "Comparator A offset sigma, 30 samples", "at most 3 mV", "extracted", 2, " mV"),
    ("offset_b", "Comparator B offset sigma, 30 samples", "at most 3 mV", "extracted", 2, " mV"),
    ("offset_a_used", "Comparator A offset sigma as used, 30 samples", "at most 1.0 mV (project)", "extracted", 2, " mV"),
    ("offset_b_used", "Comparator B offset sigma as used, 30 samples", "at most 1.0 mV (project)", "extracted", 2, " mV"),
    ("offset_systematic", "Comparator offset, change over supply and temperature", "at most 0.15 mV (project)", "extracted", 3, " mV"),
    ("comparator_delay", "Comparator delay on the network's ramp", "at most 12 ns (project)", "extracted", 2, " ns"),
    ("comparator_delay_supply", "Comparator delay, change from 1.62 to 1.98 V", "at most 0.8 ns (project)", "extracted", 2, " ns"),
    ("vref_freeze_spread", "vref at the comparators' freeze, spread over the drift grid", "at most 0.15 mV (project)", "extracted", 3, " mV"),
    ("drift_supply_fast", "Trimmed fast range, 1.62 against 1.98 V at 27 C", "at most 0.6% (project)", "extracted", 2, "%"),
    ("supply_current", "Supply current, fast range, running", "at most 40 uA at tt", "extracted", 1, " uA"),
    ("startup_bias", "Start-up, bias within 10%", "at most 10 us", "extracted", 2, " us"),
    ("startup_edge", "Start-up, first full-swing edge, later range", "at most 10 us", "extracted", 2, " us"),
    ("jitter", "Cycle jitter, fast range, network's noise only (a lower bound, stretch row not met)", "at most 0.05% (stretch)", "extracted", 3, "%"),
    ("model_agreement", "Model against transistors, largest error", "at most 0.5%", "model", 2, "%"),
    ("drift_fast_model", "Fast-range drift, model fine sweep", "at most 0.5% (stretch)", "model", 2, "%"),
    ("model_drift_slow", "Slow-range drift, model fine sweep", "at most 1.0% (project)", "model", 2, "%"),
    ("model_trim_reach_fast", "Trim reach, fast range, model's own search", "at most 1% (project)", "model", 2, "%"),
    ("model_trim_reach_slow", "Trim reach, slow range, model's own search", "at most 1% (project)", "model", 2, "%"),
    ("model_yield_fast", "Frequency yield, fast range, 100 mismatch samples", "at least 99% (project)", "model", 0, "%"),
    ("model_yield_slow", "Frequency yield, slow range, 100 mismatch samples", "at least 99% (project)", "model", 0, "%"),
]

OUTPUT = re.compile(r"(?m)^\* output (\w+) (-?\d+) C 1.8 V: duty ([\d.]+)%, rise ([\d.]+) ns, fall ([\d.]+) ns into 50 fF; "
                    r"supply current while disabled (-?[\d.]+) nA")


def row_values(spec):
    found = {}
    for record in csv.DictReader(open(spec / "values.csv")):
        corner = record["where"].split(",")[0].split()[0]
        found.setdefault(record["row"], {})[corner] = float(record["value"])
    return found


def outputs(spec):
    found = {}
    for corner in CORNERS:
        text = (spec / "model" / corner / "command.log").read_text()
        for band, temp, *values in OUTPUT.findall(text):
            found[corner, band, int(temp)] = [float(value) for value in values]
    return found


def spread(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.2f}" if low == high else f"{low:.2f} to {high:.2f}"


def main(arguments):
    if len(arguments) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    spec = Path(arguments[0])
    values = row_values(spec)
    print("| figure | limit | source | tt | slow | fast |")
    print("|---|---|---|---|---|---|")
    for key, name, limit, source, digits, unit in ROWS:
        cells = [f"{values[key][corner]:.{digits}f}{unit}" if corner in values.get(key, {}) else "" for corner in CORNERS]
        print(f"| {name} | {limit} | {source} | " + " | ".join(cells) + " |")

    found = outputs(spec)
    print()
    print("| figure (-20, 27 and 85 C, 1.8 V) | source | tt | slow | fast |")
    print("|---|---|---|---|---|")
    lines = [("Duty cycle, {} range (%)", 0), ("clk rise 10-90% into 50 fF, {} range (ns)", 1),
             ("clk fall 90-10% into 50 fF, {} range (ns)", 2)]
    for label, index in lines:
        for band in ("fast", "slow"):
            cells = [spread([found[key][index] for key in found if key[:2] == (corner, band)]) for corner in CORNERS]
            print(f"| {label.format(band)} | extracted | " + " | ".join(cells) + " |")
    cells = [spread([found[key][3] for key in found if key[0] == corner]) for corner in CORNERS]
    print("| Supply current while disabled (nA) | extracted | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
