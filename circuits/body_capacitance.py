#!/usr/bin/env python3
"""Adds the body capacitance of every res_generic_po to a netlist: the kit's model has none,
and Magic's sky130 rules do not extract resistor bodies.

Usage: python3 circuits/body_capacitance.py IN.spice OUT.spice

Each segment gets its poly-to-substrate capacitance, half at either end, to vss. The values
are those of Magic's sky130A technology file (typical extraction style) for poly over field
oxide: 106.13 aF/um2 of area (the kit's own poly-to-substrate model has 1.06e-4 F/m2) and
55.27 aF/um of each long edge. They follow the kit's capacitor corner through its parameter
sw_fox_poly_cap, which scales the kit's poly-to-substrate model the same way. For a 1 um
wide segment that is 0.217 fF/um.
"""

import re
import sys
from pathlib import Path

AREA_AF_PER_UM2 = 106.13
EDGE_AF_PER_UM = 55.27
RESISTOR = "sky130_fd_pr__res_generic_po"
GROUND = "vss"

SUFFIX = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


class NetlistError(ValueError):
    """A res_generic_po line that cannot be read."""


def micrometres(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match or match.group(2) not in SUFFIX:
        raise NetlistError(f"unreadable size {text!r}")
    value = float(match.group(1)) * SUFFIX[match.group(2)]
    # plain numbers under a millimetre are metres in an extracted netlist, micrometres in ours
    return value * 1e6 if match.group(2) or value < 1e-3 else value


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def body_cards(line):
    fields = line.split()
    if len(fields) < 4 or not fields[0].lower().startswith("x"):
        raise NetlistError(f"not an instance: {line!r}")
    model_at = [i for i, field in enumerate(fields) if field.lower() == RESISTOR]
    if not model_at:
        raise NetlistError(f"no {RESISTOR} in {line!r}")
    name, first, second = fields[0], fields[1], fields[2]
    params = dict(field.lower().split("=", 1) for field in fields[model_at[0] + 1:] if "=" in field)
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{name} has no w or l")
    width, length = micrometres(params["w"]), micrometres(params["l"])
    multiplier = float(params.get("m", params.get("mult", "1")))
    half_farad = 0.5 * multiplier * length * (width * AREA_AF_PER_UM2 + 2 * EDGE_AF_PER_UM) * 1e-18
    # The value stays a plain number, which signoff reads in an extracted netlist, and the corner
    # comes in through the capacitor's scale factor.
    return [f"cbody_{name}_{end} {node} {GROUND} {half_farad:.6g} scale={{sw_fox_poly_cap}}"
            for end, node in (("a", first), ("b", second))]


def add_body_capacitance(text):
    out, found = [], 0
    for line in logical_lines(text):
        out.append(line)
        if RESISTOR in line.lower() and not line.lstrip().startswith("*"):
            out += body_cards(line)
            found += 1
    if not found:
        raise NetlistError(f"no {RESISTOR} in the netlist")
    return "\n".join(out) + "\n", found


def main(source, target):
    text, found = add_body_capacitance(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* {target}: {source} with the body capacitance of {found} res_generic_po segments,"
                            f" written by circuits/body_capacitance.py\n" + text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[2])
    try:
        main(*sys.argv[1:])
    except (OSError, NetlistError) as error:
        sys.exit(f"body_capacitance: {error}")
