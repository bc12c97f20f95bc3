"""Datasheet plots from the benches' logs of one sign-off run.

Usage: python3 -m lectro.plots RUN_FOLDER OUTPUT_FOLDER
RUN_FOLDER is a run's spec folder, such as build/signoff/lectro/spec.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .measure import read_table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
SUPPLIES = {"1.62": ":", "1.8": "-", "1.98": "--"}


class PlotError(ValueError):
    """A log the plots need is missing or holds no values."""


def read(path):
    if not path.exists():
        raise PlotError(f"{path} is missing")
    return path.read_text()


def sweeps(text):
    """{(band, vdd): [(temp, % from 27 C and 1.8 V)]} from the model bench's fine sweep lines."""
    found = {}
    for band, temp, vdd, pct in re.findall(r"(?m)^\* sweep (\w+) (-?\d+) C ([\d.]+) V: [\d.]+ kHz, ([-+][\d.]+)%", text):
        found.setdefault((band, vdd), []).append((int(temp), float(pct)))
    if not found:
        raise PlotError("no sweep lines in the model bench's log")
    return found


def agreement(text):
    """{band: [(temp, transistor kHz)]} from the model bench's agreement lines."""
    found = {}
    for band, temp, khz in re.findall(r"(?m)^\* agreement (\w+) (-?\d+) C: transistors ([\d.]+) kHz", text):
        found.setdefault(band, []).append((int(temp), float(khz)))
    if not found:
        raise PlotError("no agreement lines in the model bench's log")
    return found


def codes(text):
    """{band: [(code, kHz)]} from the trim bench's code lines."""
    found = {}
    for band, code, khz in re.findall(r"(?m)^\* (\w+) code (\d+): ([\d.]+) kHz", text):
        found.setdefault(band, []).append((int(code), float(khz)))
    if not found:
        raise PlotError("no code lines in the trim bench's log")
    return found


def frequency_plot(run, output):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8))
    for corner in CORNERS:
        text = read(run / "model" / corner / "command.log")
        lines, points = sweeps(text), agreement(text)
        for axis, band in zip(axes, ("fast", "slow")):
            for vdd, style in SUPPLIES.items():
                curve = sorted(lines.get((band, vdd), []))
                axis.plot([temp for temp, _ in curve], [pct for _, pct in curve], style, color=COLOURS[corner],
                          label=f"{corner}, {vdd} V" if band == "fast" else None)
            measured = dict(points.get(band, []))
            if 27 not in measured:
                raise PlotError(f"no transistor point at 27 C in the {band} range at {corner}")
            temps = sorted(measured)
            axis.plot(temps, [(measured[temp] / measured[27] - 1) * 100 for temp in temps], "o", color=COLOURS[corner],
                      markerfacecolor="none")
    for axis, band in zip(axes, ("fast", "slow")):
        axis.set_title(f"{band} range", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("frequency from 27 C, 1.8 V (%)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6, ncol=3)
    figure.text(0.01, 0.01, "lines: model fine sweep at its own trimmed code; circles: whole oscillator at the reset code, "
                "1.8 V", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


def trim_plot(run, output):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        table = codes(read(run / "trim" / corner / "command.log"))
        for axis, band in zip(axes, ("fast", "slow")):
            curve = sorted(table.get(band, []))
            axis.plot([code for code, _ in curve], [khz for _, khz in curve], ".-", color=COLOURS[corner], label=corner)
    for axis, band, target in zip(axes, ("fast", "slow"), (1200, 150)):
        axis.axhline(target, color="grey", linewidth=0.8)
        axis.set_title(f"{band} range at 27 C, 1.8 V", fontsize=9)
        axis.set_xlabel("trim code")
        axis.set_ylabel("frequency (kHz)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def startup_plot(run, output):
    figure, axes = plt.subplots(2, 1, figsize=(8, 4), sharex=False)
    for axis, band, stop in zip(axes, ("fast", "slow"), (4e-6, 16e-6)):
        for corner in CORNERS:
            wave = read_table(read(run / "model" / corner / f"osc_{band}_127.txt"))
            keep = [index for index, time in enumerate(wave["time"]) if time <= stop]
            axis.plot([wave["time"][index] * 1e6 for index in keep], [wave["v(clk)"][index] for index in keep],
                      color=COLOURS[corner], linewidth=0.8, label=corner)
        axis.axvline(0.3, color="grey", linewidth=0.8)
        axis.set_title(f"clk from enable (0.3 us), {band} range, reset code, 27 C, 1.8 V", fontsize=9)
        axis.set_ylabel("clk (V)")
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("time (us)")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, folder = Path(arguments[0]), Path(arguments[1])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        frequency_plot(run, folder / "datasheet_frequency.png")
        trim_plot(run, folder / "datasheet_trim.png")
        startup_plot(run, folder / "datasheet_startup.png")
    except (PlotError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
