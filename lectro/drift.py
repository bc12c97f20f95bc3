"""Drift bench: each range trimmed at 27 C and 1.8 V, then run over temperature and supply at the same code."""

import math
import sys

from .measure import largest_deviation_pct
from .oscillator import CODES, RESET_CODE, STEP, TARGET_HZ, frequency
from .simulate import cpu_lines, in_parallel, run_bench

# slow first, so that the longest runs start first in each group
BANDS = ("slow", "fast")
TEMPERATURES = (-20, 27, 85)
SUPPLIES = (1.62, 1.8, 1.98)
TRIM_TEMP, TRIM_VDD = 27, 1.8


def trim_run(setting, band, code):
    return frequency(setting, band, code, TRIM_TEMP, TRIM_VDD, f"{band}_trim{code}")


def trim(setting):
    """Best code of each range at 27 C and 1.8 V, found from the reset code's error and the nominal step, then its neighbours."""
    measured = {band: {} for band in BANDS}
    for band, found in zip(BANDS, in_parallel(lambda band: trim_run(setting, band, RESET_CODE), BANDS)):
        measured[band][RESET_CODE] = found

    runs = []
    for band in BANDS:
        guess = RESET_CODE + round(math.log(TARGET_HZ[band] / measured[band][RESET_CODE]) / math.log(STEP))
        guess = min(max(guess, CODES[0]), CODES[-1])
        runs += [(band, code) for code in (guess, guess - 1, guess + 1) if code in CODES and code not in measured[band]]
    for (band, code), found in zip(runs, in_parallel(lambda run: trim_run(setting, *run), runs)):
        measured[band][code] = found

    best = {}
    for band in BANDS:
        code = min(measured[band], key=lambda code: abs(measured[band][code] / TARGET_HZ[band] - 1))
        best[band] = code, measured[band][code]
    return best


def sweep(setting):
    """Lines to print: each range's trim, each condition's frequency, and the figures."""
    best = trim(setting)
    runs = [(band, temp, vdd) for band in BANDS for temp in TEMPERATURES for vdd in SUPPLIES
            if (temp, vdd) != (TRIM_TEMP, TRIM_VDD)]
    found = dict(zip(runs, in_parallel(
        lambda run: frequency(setting, run[0], best[run[0]][0], run[1], run[2], f"{run[0]}_{run[1]}C_{run[2]}V"), runs)))

    lines = []
    for band in reversed(BANDS):
        code, reference = best[band]
        lines.append(f"* {band}: code {code}, {reference / 1e3:.3f} kHz at {TRIM_TEMP} C, {TRIM_VDD} V")
        lines += [f"* {band}: {temp} C, {vdd} V: {found[band, temp, vdd] / 1e3:.3f} kHz"
                  for other, temp, vdd in runs if other == band]
        deviation = largest_deviation_pct([reference] + [found[run] for run in runs if run[0] == band], reference)
        lines.append(f"{band}_pct = {deviation:.4f}")
    return lines + cpu_lines()


if __name__ == "__main__":
    sys.exit(run_bench("drift", sweep))
