"""Drift bench: each range trimmed at 27 C and 1.8 V, then run over temperature and supply at the same code."""

import math
import re
import subprocess
import sys

from .measure import largest_deviation_pct
from .oscillator import CODES, RESET_CODE, STEP, TARGET_HZ, frequency_and_freeze
from .simulate import SimulationError, cpu_lines, in_parallel, run_bench

# slow first, so that the longest runs start first in each group
BANDS = ("slow", "fast")
TEMPERATURES = (-20, 27, 85)
SUPPLIES = (1.62, 1.8, 1.98)
TRIM_TEMP, TRIM_VDD = 27, 1.8


def trim_run(setting, band, code):
    return frequency_and_freeze(setting, band, code, TRIM_TEMP, TRIM_VDD, f"{band}_trim{code}")


def trim(setting):
    """Best code of each range at 27 C and 1.8 V: the reset code, the code that its error and the nominal
    step point to, then that code's neighbour towards the target.

    A higher code always runs faster, so the neighbour away from the target is farther from it than the
    guess, and these runs find the same best code as the guess and both its neighbours would.
    """
    measured = {band: {} for band in BANDS}
    for band, found in zip(BANDS, in_parallel(lambda band: trim_run(setting, band, RESET_CODE), BANDS)):
        measured[band][RESET_CODE] = found

    guesses = {}
    for band in BANDS:
        guess = RESET_CODE + round(math.log(TARGET_HZ[band] / measured[band][RESET_CODE][0]) / math.log(STEP))
        guesses[band] = min(max(guess, CODES[0]), CODES[-1])
    _measure(setting, measured, [(band, code) for band, code in guesses.items() if code not in measured[band]])
    _measure(setting, measured, [(band, code) for band, code in
                                 ((band, guesses[band] + (1 if measured[band][guesses[band]][0] < TARGET_HZ[band] else -1))
                                  for band in BANDS) if code in CODES and code not in measured[band]])

    best = {}
    for band in BANDS:
        code = min(measured[band], key=lambda code: abs(measured[band][code][0] / TARGET_HZ[band] - 1))
        best[band] = code, measured[band][code]
    return best


def _measure(setting, measured, runs):
    for (band, code), found in zip(runs, in_parallel(lambda run: trim_run(setting, *run), runs)):
        measured[band][code] = found


def reference_levels(setting):
    """vref with the oscillator stopped (phases low, en high) at every condition of the grid, by (temp, vdd)."""
    lines = ["* LECTRO vref with the oscillator stopped", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             "vsupply vdd 0 1.8", "ven en 0 1.8",
             "xbias vdd 0 en ib_a ib_b lectro_bias",
             "xthreshold vdd 0 en vref x xa xb ya yb 0 0 lectro_threshold",
             "rx x 0 1meg", "rxa xa 0 1meg", "rxb xb 0 1meg",
             ".control", "set num_threads=1"]
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            tag = f"{temp + 100}_{vdd * 100:.0f}"
            lines += [f"option temp={temp}", f"alter vsupply dc={vdd}", f"alter ven dc={vdd}", "op",
                      f"let level_{tag} = v(vref)", f'echo "level_{tag} = $&level_{tag}"']
    lines += [".endc", ".end"]
    deck = setting.folder / "reference_levels.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True)
    (setting.folder / "reference_levels.log").write_text(run.stdout + run.stderr)
    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"level_(\d+)_(\d+) = (\S+)", line.strip())
        if match:
            found[int(match[1]) - 100, int(match[2]) / 100] = float(match[3])
    if run.returncode or len(found) != len(TEMPERATURES) * len(SUPPLIES):
        raise SimulationError(f"reference_levels: {len(found)} of {len(TEMPERATURES) * len(SUPPLIES)} levels; see reference_levels.log")
    return found


def sweep(setting):
    """Lines to print: each range's trim, each condition's frequency and vref at the freeze, and the figures."""
    best = trim(setting)
    levels = reference_levels(setting)
    runs = [(band, temp, vdd) for band in BANDS for temp in TEMPERATURES for vdd in SUPPLIES
            if (temp, vdd) != (TRIM_TEMP, TRIM_VDD)]
    found = dict(zip(runs, in_parallel(
        lambda run: frequency_and_freeze(setting, run[0], best[run[0]][0], run[1], run[2], f"{run[0]}_{run[1]}C_{run[2]}V"), runs)))
    for band in BANDS:
        found[band, TRIM_TEMP, TRIM_VDD] = best[band][1]

    lines, spreads = [], []
    for band in reversed(BANDS):
        code, (reference, _) = best[band]
        lines.append(f"* {band}: code {code}, {reference / 1e3:.3f} kHz at {TRIM_TEMP} C, {TRIM_VDD} V")
        shifts = []
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                frequency, freeze = found[band, temp, vdd]
                shift = (freeze - levels[temp, vdd]) * 1e3
                shifts.append(shift)
                lines.append(f"* {band}: {temp} C, {vdd} V: {frequency / 1e3:.3f} kHz, vref at the freeze {shift:+.4f} mV off its level")
        deviation = largest_deviation_pct([found[band, temp, vdd][0] for temp in TEMPERATURES for vdd in SUPPLIES], reference)
        lines.append(f"{band}_pct = {deviation:.4f}")
        lines.append(f"{band}_vref_spread_mv = {max(shifts) - min(shifts):.4f}")
        spreads.append(max(shifts) - min(shifts))
    supply = abs(found["fast", TRIM_TEMP, SUPPLIES[0]][0] - found["fast", TRIM_TEMP, SUPPLIES[-1]][0]) / best["fast"][1][0] * 100
    lines.append(f"fast_supply_pct = {supply:.4f}")
    lines.append(f"vref_spread_mv = {max(spreads):.4f}")
    return lines + cpu_lines()


if __name__ == "__main__":
    # KLU in place of ngspice's own sparse solver, compared at every corner on the simulation settings page
    sys.exit(run_bench("drift", sweep, "klu"))
