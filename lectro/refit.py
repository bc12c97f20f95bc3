"""Design bench for the timing generator: frequency at codes 0, 8, 17, 24 and 31 in both ranges, at one corner.

The points (array capacitance, half period) feed the half-period model of
circuits/timing_units.py, and the code that would put each range on target is read off in log
frequency. A straight line through them is printed for comparison.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .oscillator import TARGET_HZ, frequency
from .simulate import Setting, SimulationError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "circuits"))
import timing_units as units  # noqa: E402

FIT_CODES = (0, 8, 17, 24, 31)
MODELS = {"fast": (units.FAST_MODEL, units.FAST_HALF_NS * units.STEP ** units.FAST_CENTRE_STEPS),
          "slow": (units.SLOW_MODEL, units.SLOW_HALF_NS * units.STEP ** units.SLOW_CENTRE_STEPS)}


def array_pf(band, code):
    base, bank = units.bank(*MODELS[band])
    return base + sum(bank[: units.UNITS - code])


def fit(points):
    count = len(points)
    mean_c = sum(c for c, _ in points) / count
    mean_p = sum(p for _, p in points) / count
    slope = sum((c - mean_c) * (p - mean_p) for c, p in points) / sum((c - mean_c) ** 2 for c, _ in points)
    return slope, mean_p - slope * mean_c


def target_code(band, table):
    """Fractional code on target, by linear interpolation of log frequency between measured codes."""
    codes = sorted(table)
    for low, high in zip(codes, codes[1:]):
        low_log, high_log = math.log(table[low]), math.log(table[high])
        goal = math.log(TARGET_HZ[band])
        if min(low_log, high_log) <= goal <= max(low_log, high_log):
            return low + (goal - low_log) / (high_log - low_log) * (high - low)
    first, last = codes[0], codes[-1]
    per_code = (math.log(table[last]) - math.log(table[first])) / (last - first)
    return first + (math.log(TARGET_HZ[band]) - math.log(table[first])) / per_code


def main():
    try:
        setting = Setting()
        jobs = [(band, code) for band in ("fast", "slow") for code in FIT_CODES]
        with ThreadPoolExecutor(len(jobs)) as pool:
            found = list(pool.map(lambda job: frequency(setting, *job), jobs))
    except SimulationError as error:
        print(f"refit bench failed: {error}", file=sys.stderr)
        return 1
    tables = {"fast": {}, "slow": {}}
    for (band, code), hertz in zip(jobs, found):
        tables[band][code] = hertz
        print(f"* {band} code {code}: {hertz / 1e3:.3f} kHz, array {array_pf(band, code):.4f} pF")
    for band, table in tables.items():
        slope, offset = fit([(array_pf(band, code), 0.5e9 / hertz) for code, hertz in table.items()])
        print(f"* {band}: A = {slope:.3f} ns/pF, B = {offset:.2f} ns")
        print(f"{band}_target_code = {target_code(band, table):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
