"""Trim bench: one stepped-code transient per range at the corner, 27 C and 1.8 V as the corner gives."""

import sys
from concurrent.futures import ThreadPoolExecutor

from .measure import largest_step_pct
from .oscillator import RESET_CODE, TARGET_HZ, stepped
from .simulate import Setting, SimulationError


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


def main():
    try:
        setting = Setting()
        # one ngspice thread for each range, side by side
        with ThreadPoolExecutor(2) as pool:
            tables = dict(zip(("fast", "slow"), pool.map(lambda band: stepped(setting, band), ("fast", "slow"))))
        for band, table in tables.items():
            for code in sorted(table):
                print(f"* {band} code {code}: {table[code] / 1e3:.3f} kHz")
            for name, value in figures(band, table).items():
                print(f"{name} = {value:.4f}")
    except SimulationError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
