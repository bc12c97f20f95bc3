#!/usr/bin/env python3
"""Writes circuits/lectro_timing.spice: the timing network and its two capacitor arrays.

Each trim unit is sized so that every code step moves the period by the same
fraction. The half period is modelled as P = A*C + B, where B holds the parts
that do not scale with the array (the sense node charging through R1, and the
comparator and latch delay). A and B come from full-oscillator runs at tt.
"""

import math
from pathlib import Path

# half-period model at tt, 27 C, 1.8 V, per range: (A in ns/pF, B in ns), from the periods at
# codes 15 and 17 (fast) and 17 and 18 (slow) of whole-oscillator drift-bench runs at tt.
# The fast range's A was then scaled by 0.906 for the longer range segment below, from
# (R1 + R2) * ln(a / (1 - k)) with R1 = 520 kOhm, R2 = 166 and 174 kOhm, k = 0.32.
FAST_MODEL = (71.9, 125.1)
SLOW_MODEL = (90.8, 151.7)

# targets
FAST_HALF_NS = 1e3 / 1.2 / 2
SLOW_HALF_NS = 1e3 / 0.15 / 2
STEP = 1.0141          # period ratio per code step, inside the 1.32 to 1.5% window
RESET_CODE = 17

# Code 17 sits this many steps slow of target at tt, so that both process corners land inside
# the 32 codes. In whole-oscillator runs with code 17 on target, the best code was about -1.7
# (fast range) and -1.2 (slow range) at ff, and 28 and 29 at ss: these shifts put the middle of
# each pair at code 15.5.
FAST_CENTRE_STEPS = 2.35
SLOW_CENTRE_STEPS = 1.6
UNITS = 31

# MIM: 2 fF/um2 and 0.15 um of edge growth in the kit's typical model
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15

# resistors
R1_SEGMENTS = 4
R1_SEGMENT_UM = 400.0      # res_high_po, 1 um wide: 4 x 130 kOhm
R2_SEGMENTS = 8
R2_MAIN_UM = 2900.0        # res_generic_po, 1 um wide, slow-range length
R2_RANGE_UM = 500.0        # added in the fast range, where Cp and delay need more zero

PORTS_FAST = [f"tf{i}" for i in range(UNITS)]
PORTS_SLOW = [f"ts{i}" for i in range(UNITS)]


def capacitance_pf(model, half_ns, code):
    slope, offset = model
    return (half_ns * STEP ** (RESET_CODE - code) - offset) / slope


def bank(model, half_ns):
    """Base capacitance (code 31) and the 31 unit capacitors, in pF."""
    levels = [capacitance_pf(model, half_ns, UNITS - units) for units in range(UNITS + 1)]
    return levels[0], [levels[i + 1] - levels[i] for i in range(UNITS)]


def mim_side_um(picofarad):
    return math.sqrt(picofarad * 1e3 / MIM_FF_PER_UM2) - MIM_GROWTH_UM


def mos(name, drain, gate, source, bulk, model, width, length, note):
    diffusion = 0.29
    area = width * diffusion
    perimeter = 2 * (width + diffusion)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}" + (f"\n* {note}" if note else ""))


def mim(name, top, bottom, picofarad):
    side = mim_side_um(picofarad)
    return f"x{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}"


def resistor_chain(prefix, start, end, segments, length_um, kind):
    lines, nodes = [], [start] + [f"{prefix}_{i}" for i in range(1, segments)] + [end]
    for i in range(segments):
        if kind == "high":
            lines.append(f"x{prefix}{i} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__res_high_po w=1 l={length_um:g}")
        else:
            lines.append(f"x{prefix}{i} {nodes[i]} {nodes[i + 1]} sky130_fd_pr__res_generic_po w=1 l={length_um:g}")
            # res_generic_po carries no body capacitance in the kit's model, so half of each
            # segment's poly-to-substrate capacitance is placed at either end
            for end_node, tag in ((nodes[i], "a"), (nodes[i + 1], "b")):
                lines.append(f"x{prefix}{i}c{tag} {end_node} vss sky130_fd_pr__model__parasitic__cap_p2ps w=1 l={length_um / 2:g}")
    return lines


def side(letter, base_fast, units_fast, range_pf, units_slow):
    sense, top = f"x{letter}", f"y{letter}"
    lines = [f"* side {letter.upper()}: R2", *resistor_chain(f"r2{letter}", sense, f"m{letter}", R2_SEGMENTS, R2_MAIN_UM / R2_SEGMENTS, "generic")]
    lines += resistor_chain(f"r2{letter}range", f"m{letter}", top, 1, R2_RANGE_UM, "generic")
    lines.append(mos(f"mbypass{letter}", f"m{letter}", "rng_on", top, "vss", "nfet_01v8", 12, 0.15,
                     "12 um: at most 0.1% of R2 at ss, cold, 1.62 V"))
    lines += [f"* side {letter.upper()}: base and range capacitors", mim(f"cbase{letter}", top, "vss", base_fast),
              mim(f"crange{letter}", top, f"brange{letter}", range_pf),
              mos(f"mrange{letter}", f"brange{letter}", "rng_on", "vss", "vss", "nfet_01v8", 20, 0.15,
                  "20 um: 100 Ohm into 26 pF is a 3 ns pole, far below the slow half period")]
    lines.append(f"* side {letter.upper()}: fast trim units")
    for i, unit in enumerate(units_fast):
        lines += [mim(f"cf{letter}{i}", top, f"bf{letter}{i}", unit),
                  mos(f"mf{letter}{i}", f"bf{letter}{i}", f"tf{i}_on", "vss", "vss", "nfet_01v8", 0.42, 0.15, "")]
    lines.append(f"* side {letter.upper()}: slow trim units")
    for i, unit in enumerate(units_slow):
        lines += [mim(f"cs{letter}{i}", top, f"bs{letter}{i}", unit),
                  mos(f"ms{letter}{i}", f"bs{letter}{i}", f"ts{i}_on", "vss", "vss", "nfet_01v8", 1, 0.15, "")]
    return lines


def buffer(name):
    inner, out = f"{name}_n", f"{name}_on"
    return [mos(f"mi{name}p", inner, name, "vdd", "vdd", "pfet_01v8", 0.42, 0.15, ""),
            mos(f"mi{name}n", inner, name, "vss", "vss", "nfet_01v8", 0.42, 0.15, ""),
            mos(f"mo{name}p", out, inner, "vdd", "vdd", "pfet_01v8", 0.84, 0.15, ""),
            mos(f"mo{name}n", out, inner, "vss", "vss", "nfet_01v8", 0.42, 0.15, "")]


def main():
    base_fast, units_fast = bank(FAST_MODEL, FAST_HALF_NS * STEP ** FAST_CENTRE_STEPS)
    base_slow, units_slow = bank(SLOW_MODEL, SLOW_HALF_NS * STEP ** SLOW_CENTRE_STEPS)
    range_pf = base_slow - base_fast
    lines = [
        "* LECTRO timing network: R1, R2a and R2b, two capacitor arrays",
        "* Generated by circuits/timing_units.py from its half-period model; edit the generator, not this file.",
        "",
        f".subckt lectro_timing vdd vss x xa xb ya yb rng {' '.join(PORTS_FAST)} {' '.join(PORTS_SLOW)}",
        "",
        f"* R1, shared: {R1_SEGMENTS} x {R1_SEGMENT_UM:g} um of res_high_po, about 520 kOhm",
        *resistor_chain("r1", "vdd", "x", R1_SEGMENTS, R1_SEGMENT_UM, "high"),
        "",
        "* word buffers on vdd: minimum size, each drives two switch gates",
        *buffer("rng"),
        *[line for port in PORTS_FAST + PORTS_SLOW for line in buffer(port)],
        "",
        f"* fast base {base_fast:.3f} pF, units {units_fast[0] * 1e3:.1f} to {units_fast[-1] * 1e3:.1f} fF",
        f"* slow base {base_slow:.3f} pF, units {units_slow[0] * 1e3:.1f} to {units_slow[-1] * 1e3:.1f} fF",
        "* trim switches on the bottom plates: their junction is all that an open unit adds",
        *side("a", base_fast, units_fast, range_pf, units_slow),
        "",
        *side("b", base_fast, units_fast, range_pf, units_slow),
        ".ends lectro_timing",
    ]
    Path(__file__).with_name("lectro_timing.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
