"""Trim bench: one stepped-code transient per range, with the corner's process at 27 C and 1.8 V."""

import sys

from .measure import largest_step_pct
from .oscillator import RESET_CODE, TARGET_HZ, stepped
from .simulate import both_ranges


def figures(band, table):
    reset = table[RESET_CODE]
    below = [table[code] for code in table if code < RESET_CODE]
    above = [table[code] for code in table if code > RESET_CODE]
    return {
        f"{band}_error_pct": min(abs(frequency / TARGET_HZ[band] - 1) * 100 for frequency in table.values()),
        f"{band}_span_down_pct": (1 - min(below) / reset) * 100,
        f"{band}_span_up_pct": (max(above) / reset - 1) * 100,
        f"{band}_step_pct": largest_step_pct([table[code] for code in sorted(table)]),
    }


def sweep(setting, band):
    table = stepped(setting, band)
    lines = [f"* {band} code {code}: {table[code] / 1e3:.3f} kHz" for code in sorted(table)]
    return lines + [f"{name} = {value:.4f}" for name, value in figures(band, table).items()]


if __name__ == "__main__":
    sys.exit(both_ranges("trim", sweep))
