#!/usr/bin/env python3
"""Fits the half-period model P = A*C + B of circuits/timing_units.py to a trim bench's output.

Usage: python3 circuits/fit_half_period.py build/signoff/.../trim/tt/command.log
The log's lines '* fast code N: F kHz' give the frequency at each code, and the
generator gives the array capacitance that each code switches in.
"""

import re
import sys

import timing_units as units


def capacitances(model, half_ns):
    base, bank = units.bank(model, half_ns)
    return {code: base + sum(bank[: units.UNITS - code]) for code in range(units.UNITS + 1)}


def fit(points):
    count = len(points)
    mean_c = sum(c for c, _ in points) / count
    mean_p = sum(p for _, p in points) / count
    slope = sum((c - mean_c) * (p - mean_p) for c, p in points) / sum((c - mean_c) ** 2 for c, _ in points)
    return slope, mean_p - slope * mean_c


def main(path):
    text = open(path).read()
    for band, model, half_ns in (("fast", units.FAST_MODEL, units.FAST_HALF_NS), ("slow", units.SLOW_MODEL, units.SLOW_HALF_NS)):
        found = {int(code): float(khz) for code, khz in re.findall(rf"^\* {band} code (\d+): (\S+) kHz", text, re.M)}
        if len(found) < 2:
            raise SystemExit(f"{path}: fewer than two {band} codes")
        array = capacitances(model, half_ns)
        points = [(array[code], 1e6 / khz / 2) for code, khz in found.items()]
        slope, offset = fit(points)
        worst = max(abs(slope * c + offset - p) / p for c, p in points) * 100
        print(f"{band}: A = {slope:.3f} ns/pF, B = {offset:.2f} ns, worst residual {worst:.3f}%")


if __name__ == "__main__":
    main(sys.argv[1])
