"""Trim bench: every code of both ranges, with the corner's process at 27 C and 1.8 V."""

import sys

from .measure import largest_step_pct, spare_codes
from .oscillator import CODES, RESET_CODE, TARGET_HZ, chunks, stepped
from .simulate import cpu_lines, in_parallel, run_bench

# slow first, so that the longest runs start first
BANDS = ("slow", "fast")
# Each range's 32 codes run as four transients side by side, each from enable with its own
# start-up window, so that no single run is the bench's whole time.
CHUNKS = 4
# bypass moved no figure and no code by more than 0.02% of the period at any corner; KLU solves
# the same matrix as ngspice's own sparse solver in about a third less CPU, and the simulation
# settings page (section on KLU) compares the two on this bench at every corner
OPTIONS = "bypass=1 klu"


def figures(band, table):
    reset = table[RESET_CODE]
    below = [table[code] for code in table if code < RESET_CODE]
    above = [table[code] for code in table if code > RESET_CODE]
    return {
        f"{band}_error_pct": min(abs(frequency / TARGET_HZ[band] - 1) * 100 for frequency in table.values()),
        f"{band}_span_down_pct": (1 - min(below) / reset) * 100,
        f"{band}_span_up_pct": (max(above) / reset - 1) * 100,
        f"{band}_step_pct": largest_step_pct([table[code] for code in sorted(table)]),
        f"{band}_spare_codes": spare_codes(table, TARGET_HZ[band], CODES),
    }


def sweep(setting):
    runs = [(band, codes) for band in BANDS for codes in chunks(CODES, CHUNKS)]
    tables = {band: {} for band in BANDS}
    for (band, _), table in zip(runs, in_parallel(lambda run: stepped(setting, *run), runs)):
        tables[band].update(table)

    lines = []
    for band in reversed(BANDS):
        table = tables[band]
        lines += [f"* {band} code {code}: {table[code] / 1e3:.3f} kHz" for code in sorted(table)]
        lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
                  for name, value in figures(band, table).items()]
    return lines + cpu_lines()


if __name__ == "__main__":
    sys.exit(run_bench("trim", sweep, OPTIONS))
