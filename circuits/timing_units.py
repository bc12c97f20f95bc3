#!/usr/bin/env python3
"""Writes circuits/lectro_timing.spice (the timing network and its two capacitor arrays) and
circuits/lectro_drivers.spice (the word buffers that drive its switches).

Each trim unit is sized so that every code step moves the period by the same
fraction. The half period is not proportional to the array capacitance C: the sense
node charging through R1, R2's body capacitance and the comparator and latch delay
add a part that does not scale with C, and in the fast range that part bends the curve.
So the half period at tt is taken as the least-squares cubic through five whole-oscillator runs.
"""

import math
from pathlib import Path

# half period at tt, 27 C, 1.8 V against array capacitance, per range: (pF, ns) at codes 0, 8, 17,
# 24 and 31 of the refit bench of benches/design.toml (lectro.refit) at tt, on the drawn and
# extracted timing cell with R2's body capacitance and a 960 um range segment, and the drawn
# comparator's extraction (run build/runs/refit9_tt). The model is the least-squares cubic through
# them, which leaves 0.03 ns; a parabola through three of them is off by 0.37 ns between.
FAST_MODEL = ((5.1932, 542.46), (4.1765, 483.79), (3.1986, 425.76), (2.5393, 385.34), (1.9552, 348.19))
SLOW_MODEL = ((41.5083, 4326.38), (36.6966, 3855.61), (31.9278, 3387.28), (28.6355, 3062.62), (25.6676, 2768.90))

# targets
FAST_HALF_NS = 1e3 / 1.2 / 2
SLOW_HALF_NS = 1e3 / 0.15 / 2
# Period ratio per code step, inside the 1.32 to 1.5% window. The steps are largest at tt. In the
# trim runs on these units (build/runs/trim10_*) the fast range's steps were about 10% smaller at
# the slow corner, where its spans from code 17 must still reach 20%, so the step sits near the
# top of the window, with about 0.01 points left for the spread of single steps at tt.
STEP = 1.01475
RESET_CODE = 17

# Code 17 sits this many steps slow of target at tt, so that both process corners land inside
# the 32 codes. In the trim and drift runs at the three corners (build/runs/trim10_* and
# drift10_*), the slow corner's best code lies 11.1 (fast range) and 11.1 (slow range) codes above
# tt's, and the fast corner's 17.3 and 17.4 below it, which puts the middle of the two corners'
# best codes at 15.5. The fast range spans about 28.1 codes between its corners and the slow range
# about 28.2, which leaves about one and a half codes to spare at each end.
FAST_CENTRE_STEPS = 1.51
SLOW_CENTRE_STEPS = 1.57
UNITS = 31

# fixed capacitors as arrays of equal units
BASE_UNITS = 4
RANGE_UNITS = 16

# MIM: 2 fF/um2 and 0.15 um of edge growth in the kit's typical model
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15

# resistors
R1_SEGMENTS = 4
R1_SEGMENT_UM = 400.0      # res_high_po, 1 um wide: 4 x 130 kOhm
R2_SEGMENTS = 8
R2_MAIN_UM = 2900.0        # res_generic_po, 1 um wide, slow-range length
R2_RANGE_SEGMENTS = 3
R2_RANGE_UM = 960.0        # added in the fast range, where Cp, delay and R2's body need more zero

PORTS_FAST = [f"tf{i}" for i in range(UNITS)]
PORTS_SLOW = [f"ts{i}" for i in range(UNITS)]


def polynomial(model):
    """Least-squares coefficients of the half period in pF, lowest power first: a parabola
    through three points, a cubic through more."""
    degree = min(3, len(model) - 1)
    size = degree + 1
    matrix = [[sum(c ** (i + j) for c, _ in model) for j in range(size)] for i in range(size)]
    vector = [sum(p * c ** i for c, p in model) for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for row in range(col + 1, size):
            factor = matrix[row][col] / matrix[col][col]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[col])]
            vector[row] -= factor * vector[col]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        coefficients[row] = (vector[row] - sum(matrix[row][k] * coefficients[k] for k in range(row + 1, size))) / matrix[row][row]
    return coefficients


def half_period_ns(model, picofarad):
    return sum(a * picofarad ** i for i, a in enumerate(polynomial(model)))


def capacitance_pf(model, half_ns, code):
    """The array capacitance that gives the code's half period, by bisection on the model."""
    goal = half_ns * STEP ** (RESET_CODE - code)
    low, high = 0.1 * min(c for c, _ in model), 2.0 * max(c for c, _ in model)
    if not half_period_ns(model, low) < goal < half_period_ns(model, high):
        raise ValueError(f"a half period of {goal:.1f} ns lies outside the model's reach")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if half_period_ns(model, middle) < goal else (low, middle)
    return (low + high) / 2


def bank(model, half_ns):
    """Base capacitance (code 31) and the 31 unit capacitors, in pF."""
    levels = [capacitance_pf(model, half_ns, UNITS - units) for units in range(UNITS + 1)]
    return levels[0], [levels[i + 1] - levels[i] for i in range(UNITS)]


def mim_side_um(picofarad):
    return math.sqrt(picofarad * 1e3 / MIM_FF_PER_UM2) - MIM_GROWTH_UM


def mos(name, drain, gate, source, bulk, model, width, length, note=""):
    diffusion = 0.29
    area = width * diffusion
    perimeter = 2 * (width + diffusion)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}" + (f"\n* {note}" if note else ""))


def mim(name, top, picofarad):
    side = mim_side_um(picofarad)
    return f"x{name} {top} vss sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}"


def mim_array(name, top, picofarad, count):
    """A fixed capacitor as equal units, because the kit's generator draws at most 30 um a side."""
    return [mim(f"{name}{i}", top, picofarad / count) for i in range(count)]


def resistor_chain(prefix, start, end, segments, length_um, kind):
    lines, nodes = [], [start] + [f"{prefix}_{i}" for i in range(1, segments)] + [end]
    for i in range(segments):
        if kind == "high":
            lines.append(f"x{prefix}{i} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__res_high_po w=1 l={length_um:g}")
        else:
            lines.append(f"x{prefix}{i} {nodes[i]} {nodes[i + 1]} sky130_fd_pr__res_generic_po w=1 l={length_um:g}")
    return lines


def switched(name, top, word, picofarad_units, switch_width, note=""):
    """Units with their bottom plate on vss, a switch from each top plate to the capacitor top,
    and a hold device that keeps an open top plate at vss."""
    lines = []
    for i, unit in enumerate(picofarad_units):
        plate = f"t{name}{i}"
        lines += [mim(f"c{name}{i}", plate, unit),
                  mos(f"m{name}{i}", top, f"{word}{i}_on", plate, "vss", "nfet_01v8", switch_width, 0.15, note if i == 0 else ""),
                  mos(f"h{name}{i}", plate, f"{word}{i}_n", "vss", "vss", "nfet_01v8", 0.42, 0.15)]
    return lines


def side(letter, base_fast, units_fast, range_pf, units_slow):
    sense, top = f"x{letter}", f"y{letter}"
    lines = [f"* side {letter.upper()}: R2", *resistor_chain(f"r2{letter}", sense, f"m{letter}", R2_SEGMENTS, R2_MAIN_UM / R2_SEGMENTS, "generic")]
    lines += resistor_chain(f"r2{letter}range", f"m{letter}", top, R2_RANGE_SEGMENTS, R2_RANGE_UM / R2_RANGE_SEGMENTS, "generic")
    lines.append(mos(f"mbypass{letter}", f"m{letter}", "rng_on", top, "vss", "nfet_01v8", 12, 0.15,
                     "12 um: at most 0.1% of R2 at ss, cold, 1.62 V"))
    lines += [f"* side {letter.upper()}: base capacitor", *mim_array(f"cbase{letter}", top, base_fast, BASE_UNITS)]
    lines += [f"* side {letter.upper()}: range capacitor", *mim_array(f"crange{letter}", f"trange{letter}", range_pf, RANGE_UNITS),
              mos(f"mrange{letter}", top, "rng_on", f"trange{letter}", "vss", "nfet_01v8", 20, 0.15,
                  "20 um: about 150 Ohm into 26 pF, a few ns against the slow half period"),
              mos(f"hrange{letter}", f"trange{letter}", "rng_n", "vss", "vss", "nfet_01v8", 0.42, 0.15)]
    lines += [f"* side {letter.upper()}: fast trim units", *switched(f"f{letter}", top, "tf", units_fast, 0.42)]
    lines += [f"* side {letter.upper()}: slow trim units", *switched(f"s{letter}", top, "ts", units_slow, 1)]
    return lines


def words():
    return ["rng"] + PORTS_FAST + PORTS_SLOW


def switch_gates():
    return [f"{word}_{polarity}" for polarity in ("on", "n") for word in words()]


def buffer(name):
    inner, out = f"{name}_n", f"{name}_on"
    return [mos(f"mi{name}p", inner, name, "vdd", "vdd", "pfet_01v8", 0.42, 0.15),
            mos(f"mi{name}n", inner, name, "vss", "vss", "nfet_01v8", 0.42, 0.15),
            mos(f"mo{name}p", out, inner, "vdd", "vdd", "pfet_01v8", 0.84, 0.15),
            mos(f"mo{name}n", out, inner, "vss", "vss", "nfet_01v8", 0.42, 0.15)]


def drivers():
    return [
        "* LECTRO word drivers: the logic's words to the timing network's switch gates, on vdd",
        "* Generated by circuits/timing_units.py; edit the generator, not this file.",
        "",
        f".subckt lectro_drivers vdd vss {' '.join(words())}",
        f"+ {' '.join(switch_gates())}",
        "",
        "* minimum size: each inner inverter drives two hold gates and its output inverter,",
        "* each output inverter two switch gates",
        *[line for word in words() for line in buffer(word)],
        ".ends lectro_drivers",
    ]


def timing():
    base_fast, units_fast = bank(FAST_MODEL, FAST_HALF_NS * STEP ** FAST_CENTRE_STEPS)
    base_slow, units_slow = bank(SLOW_MODEL, SLOW_HALF_NS * STEP ** SLOW_CENTRE_STEPS)
    range_pf = base_slow - base_fast
    return [
        "* LECTRO timing network: R1, R2a and R2b, two capacitor arrays",
        "* Generated by circuits/timing_units.py from its half-period model; edit the generator, not this file.",
        "",
        ".subckt lectro_timing vdd vss x xa xb ya yb",
        f"+ {' '.join(switch_gates())}",
        "",
        f"* R1, shared: {R1_SEGMENTS} x {R1_SEGMENT_UM:g} um of res_high_po, about 520 kOhm",
        *resistor_chain("r1", "vdd", "x", R1_SEGMENTS, R1_SEGMENT_UM, "high"),
        "",
        f"* fast base {base_fast:.3f} pF, units {units_fast[0] * 1e3:.1f} to {units_fast[-1] * 1e3:.1f} fF",
        f"* slow base {base_slow:.3f} pF, units {units_slow[0] * 1e3:.1f} to {units_slow[-1] * 1e3:.1f} fF",
        "* Every switched unit has its bottom plate (metal3) on vss and its switch on the top plate,",
        "* so an open unit hangs only a switch junction on the capacitor top, and its plate is held at vss.",
        *side("a", base_fast, units_fast, range_pf, units_slow),
        "",
        *side("b", base_fast, units_fast, range_pf, units_slow),
        ".ends lectro_timing",
    ]


def main():
    folder = Path(__file__).parent
    (folder / "lectro_timing.spice").write_text("\n".join(timing()) + "\n")
    (folder / "lectro_drivers.spice").write_text("\n".join(drivers()) + "\n")


if __name__ == "__main__":
    main()
