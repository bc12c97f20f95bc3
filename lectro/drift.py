"""Drift bench: each range trimmed at 27 C and 1.8 V, then run over temperature and supply at the same code."""

import math
import sys

from .measure import largest_deviation_pct
from .oscillator import CODES, RESET_CODE, STEP, TARGET_HZ, frequency
from .simulate import both_ranges

TEMPERATURES = (-20, 27, 85)
SUPPLIES = (1.62, 1.8, 1.98)
TRIM_TEMP, TRIM_VDD = 27, 1.8


def trim(setting, band):
    """Best code at 27 C and 1.8 V, found from the reset code's error and the nominal step, then its neighbours."""
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = frequency(setting, band, code, TRIM_TEMP, TRIM_VDD, f"{band}_trim{code}")
        return measured[code]

    guess = RESET_CODE + round(math.log(TARGET_HZ[band] / at(RESET_CODE)) / math.log(STEP))
    guess = min(max(guess, CODES[0]), CODES[-1])
    for code in (guess, guess - 1, guess + 1):
        if code in CODES:
            at(code)
    best = min(measured, key=lambda code: abs(measured[code] / TARGET_HZ[band] - 1))
    return best, measured[best]


def sweep(setting, band):
    """Lines to print: the trim, each condition's frequency, and the figure."""
    code, reference = trim(setting, band)
    lines, found = [f"* {band}: code {code}, {reference / 1e3:.3f} kHz at {TRIM_TEMP} C, {TRIM_VDD} V"], []
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
                found.append(reference)
                continue
            found.append(frequency(setting, band, code, temp, vdd, f"{band}_{temp}C_{vdd}V"))
            lines.append(f"* {band}: {temp} C, {vdd} V: {found[-1] / 1e3:.3f} kHz")
    return lines + [f"{band}_pct = {largest_deviation_pct(found, reference):.4f}"]


if __name__ == "__main__":
    sys.exit(both_ranges("drift", sweep))
