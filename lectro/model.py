"""Period model of LECTRO: each half period is the charge of the R1, Cp, R2, C network up to the
comparator's threshold, plus the comparator's and the latch's delay."""

import functools
import math
import random
from dataclasses import dataclass, field, replace

import numpy as np

TARGET_HZ = {"fast": 1.2e6, "slow": 150e3}
CODES = range(32)
RESET_CODE = 17


class ModelError(ValueError):
    """A parameter is missing, not a number, or outside what the network can hold."""


@dataclass(frozen=True)
class Side:
    """What one side of the oscillator presents at one condition, in ohms, farads, volts and seconds.

    R2 is split into its strips, each with its body capacitance half at either end, as drawn and
    extracted. In the slow range the range strips are bypassed and their bodies sit on the
    capacitor top, which the caller adds to c_top.
    """

    r1: tuple          # R1 strips from vdd to x, shared by both sides
    c_r1: tuple        # body capacitance of each R1 strip, half at either end
    c_x: float         # x: both charge switches and the wires
    r_on: float        # charge switch, x to the sense node
    c_sense: tuple     # sense node (Cp): (up to volts, incremental farads) for each stretch of its rise
    r2: tuple          # R2 strips from the sense node to the capacitor top
    c_body: tuple      # body capacitance of each strip
    c_top: float       # timing capacitor at the code, with its switch junctions and wire
    v_threshold: float  # vref plus the comparator's offset
    delay: float       # threshold crossing to the swapped charge switches

    def check(self):
        for strips, bodies, name in ((self.r2, self.c_body, "R2"), (self.r1, self.c_r1, "R1")):
            if not isinstance(strips, tuple) or not isinstance(bodies, tuple) or len(strips) != len(bodies) or not strips:
                raise ModelError(f"{name} needs one body capacitance for each strip")
        if not isinstance(self.c_sense, tuple) or not self.c_sense or not all(
                isinstance(stretch, tuple) and len(stretch) == 2 for stretch in self.c_sense):
            raise ModelError("Cp needs (volts, farads) for each stretch")
        levels = [level for level, _ in self.c_sense]
        values = [self.c_x, self.r_on, self.c_top, self.v_threshold, self.delay,
                  *self.r1, *self.c_r1, *self.r2, *self.c_body, *levels, *[value for _, value in self.c_sense]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"a parameter is not a number: {self}")
        if levels != sorted(levels):
            raise ModelError("Cp's stretches are out of order")
        if min(self.c_x, self.r_on, self.c_top, *self.r1, *self.r2, *[value for _, value in self.c_sense]) <= 0:
            raise ModelError(f"a resistance or capacitance is not positive: {self}")
        if min(self.c_body + self.c_r1) < 0 or self.delay < 0:
            raise ModelError(f"a body capacitance or delay is negative: {self}")


@dataclass(frozen=True)
class Charge:
    time: float        # switch closing to the threshold crossing
    slope: float       # sense-node slope at the crossing, V/s
    shared: tuple      # x and R1's inner nodes at the end of the half period, where the other side starts


def network(side, c_sense):
    """Conductance and capacitance of the chain vdd - R1 strips - x - switch - sense - R2 strips - top.

    Nodes: x, the sense node, R2's inner nodes, the top, then R1's inner nodes from x towards vdd.
    """
    strips = len(side.r2)
    inner = len(side.r1) - 1
    nodes = strips + 2 + inner
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros(nodes)

    def resistor(first, second, value):
        conductance[first, first] += 1 / value
        conductance[second, second] += 1 / value
        conductance[first, second] -= 1 / value
        conductance[second, first] -= 1 / value

    # R1 from x back to vdd, which is a source
    chain = [0] + [strips + 2 + index for index in range(inner)]
    for index, (value, body) in enumerate(zip(reversed(side.r1), reversed(side.c_r1))):
        capacitance[chain[index]] += body / 2
        if index + 1 < len(chain):
            resistor(chain[index], chain[index + 1], value)
            capacitance[chain[index + 1]] += body / 2
        else:
            conductance[chain[index], chain[index]] += 1 / value
    resistor(0, 1, side.r_on)
    for strip, (value, body) in enumerate(zip(side.r2, side.c_body)):
        resistor(1 + strip, 2 + strip, value)
        capacitance[1 + strip] += body / 2
        capacitance[2 + strip] += body / 2
    capacitance[0] += side.c_x
    capacitance[1] += c_sense
    capacitance[strips + 1] += side.c_top
    # an attofarad on every node keeps the matrix regular where a strip has no body capacitance
    return conductance, capacitance + 1e-18


def shared_nodes(side):
    strips = len(side.r2)
    return [0] + [strips + 2 + index for index in range(len(side.r1) - 1)]


def modes_of(side, c_sense):
    """Decay rates and mode shapes of the network: with Q L Q' the eigenvalues of the symmetric
    C^-1/2 G C^-1/2, v(t) = vdd + C^-1/2 Q exp(-L t) Q' C^1/2 (v0 - vdd), since every node settles at vdd."""
    return _modes((side.r1, side.c_r1, side.c_x, side.r_on, side.r2, side.c_body, side.c_top), c_sense)


@functools.lru_cache(maxsize=65536)
def _modes(values, c_sense):
    r1, c_r1, c_x, r_on, r2, c_body, c_top = values
    side = Side(r1=r1, c_r1=c_r1, c_x=c_x, r_on=r_on, c_sense=((1.0, c_sense),), r2=r2, c_body=c_body, c_top=c_top,
                v_threshold=0.5, delay=0.0)
    conductance, capacitance = network(side, c_sense)
    scale = 1 / np.sqrt(capacitance)
    rates, vectors = np.linalg.eigh(conductance * scale[:, None] * scale[None, :])
    return rates, vectors, scale


def evolve(side, c_sense, vdd, state, time):
    """Every node after time, from state, with the sense node's capacitance held at c_sense."""
    rates, vectors, scale = modes_of(side, c_sense)
    weights = vectors.T @ ((state - vdd) / scale)
    return vdd + scale * (vectors @ (weights * np.exp(-rates * time)))


def stretches(side):
    """(from volts, to volts, farads) of the sense node's rise, the last one open-ended."""
    levels = [0.0] + [level for level, _ in side.c_sense[:-1]] + [math.inf]
    return [(low, high, value) for low, high, (_, value) in zip(levels, levels[1:], side.c_sense)]


def start_state(side, vdd, shared):
    """Node voltages at the switch closing: x and R1 as given, the rest discharged."""
    nodes = shared_nodes(side)
    if isinstance(shared, (int, float)):
        # steady current through R1 while x sits at shared
        length = len(nodes)
        shared = [vdd - (vdd - shared) * (length - index) / length for index in range(length)]
    start = np.zeros(len(side.r2) + 2 + len(side.r1) - 1)
    start[nodes] = shared
    return start


def sense_voltages(side, vdd, shared, times):
    """The sense node at the given times after the switch closing."""
    crossings = [0.0]
    states = [start_state(side, vdd, shared)]
    for low, high, value in stretches(side)[:-1]:
        time = rise_time(side, value, vdd, states[-1], high)
        crossings.append(crossings[-1] + time)
        states.append(evolve(side, value, vdd, states[-1], time))
    found = []
    for time in times:
        index = max(index for index, start in enumerate(crossings) if start <= time)
        value = stretches(side)[index][2]
        found.append(float(evolve(side, value, vdd, states[index], time - crossings[index])[1]))
    return found


def rise_time(side, c_sense, vdd, state, target):
    """Time for the sense node to rise from state to target."""
    if state[1] >= target:
        return 0.0
    rates, vectors, scale = modes_of(side, c_sense)
    weights = vectors.T @ ((state - vdd) / scale)
    sense = scale[1] * vectors[1] * weights

    def voltage(time):
        return vdd + float(sense @ np.exp(-rates * time))

    # bracket, then Newton's method kept inside the bracket, to a femtosecond
    low, high = 0.0, 1e-9
    while voltage(high) < target:
        low, high = high, high * 2
        if high > 1:
            raise ModelError("the sense node never reaches the threshold")
    time = (low + high) / 2
    for _ in range(100):
        error = voltage(time) - target
        if error < 0:
            low = time
        else:
            high = time
        slope = float(-(sense * rates) @ np.exp(-rates * time))
        step = time - error / slope if slope > 0 else (low + high) / 2
        time = step if low < step < high else (low + high) / 2
        if high - low < 1e-15 or abs(error) < 1e-12:
            return time
    raise ModelError("the threshold crossing did not converge")


def charge(side, vdd, shared):
    """The sense node from 0 V (capacitor and R2 discharged, x and R1 as the other side left them)
    up to the threshold, one stretch of Cp at a time. shared holds x and R1's inner nodes; a single
    number is taken as x with R1 at its steady profile."""
    side.check()
    if not 0 < side.v_threshold < vdd:
        raise ModelError(f"threshold {side.v_threshold:.4g} V is outside 0 to {vdd:.4g} V")
    state = start_state(side, vdd, shared)
    elapsed = 0.0
    for low, high, value in stretches(side):
        target = min(high, side.v_threshold)
        time = rise_time(side, value, vdd, state, target)
        elapsed += time
        state = evolve(side, value, vdd, state, time)
        if target == side.v_threshold:
            break
    rates, vectors, scale = modes_of(side, value)
    weights = vectors.T @ ((state - vdd) / scale)
    slope = float(-(scale[1] * vectors[1] * weights * rates).sum())
    end = evolve(side, value, vdd, state, side.delay)
    return Charge(elapsed, slope, tuple(float(end[node]) for node in shared_nodes(side)))


def period(side_a, side_b, vdd):
    """Both half periods, each starting with x where the other side left it."""
    shared = side_b.v_threshold
    for _ in range(2):
        half_a = charge(side_a, vdd, shared)
        half_b = charge(side_b, vdd, half_a.shared)
        shared = half_b.shared
    return half_a.time + side_a.delay + half_b.time + side_b.delay, half_a, half_b


def frequency(side_a, side_b, vdd):
    return 1 / period(side_a, side_b, vdd)[0]


# Parameters at one condition, as the block benches give them

@dataclass
class Blocks:
    """Block-bench values at one corner, each a function of temperature (C) and supply (V)."""

    r1: callable            # (temp) -> tuple of R1 strip resistances
    c_r1: callable          # () -> tuple of R1 strip body capacitances
    r2_strips: callable      # (temp, band) -> tuple of strip resistances
    c_body: callable         # (band) -> tuple of strip body capacitances, and the bypassed ones
    r_on: callable           # (temp, vdd) -> ohm
    c_x: callable            # (temp, vdd) -> F
    c_sense: callable        # (temp, vdd) -> ((fraction of the threshold, F), ...)
    c_top: callable          # (temp, band, code) -> F
    vref: callable           # (temp, vdd) -> V
    offset: callable         # (temp, vdd, comparator) -> V, systematic
    delay: callable          # (temp, vdd, band, slope, comparator) -> s, crossing to swapped switches
    vref_shift: callable = None  # (temp, vdd, band, slope, comparator) -> V, vref at the crossing against rest
    mismatch: dict = field(default_factory=dict)

    def side(self, temp, vdd, band, code, comparator, slope):
        strips, bypassed = self.c_body(band)
        offsets = self.mismatch.get("offset", {})
        r2_scale = self.mismatch.get("r2", {}).get(comparator, 1.0)
        c_scale = self.mismatch.get("c", {}).get(comparator, 1.0)
        shift = self.vref_shift(temp, vdd, band, slope, comparator) if self.vref_shift else 0.0
        threshold = self.vref(temp, vdd) + shift + self.offset(temp, vdd, comparator) + offsets.get(comparator, 0.0)
        return Side(
            r1=self.r1(temp),
            c_r1=self.c_r1(),
            c_x=self.c_x(temp, vdd),
            r_on=self.r_on(temp, vdd),
            c_sense=tuple((fraction * threshold, value) for fraction, value in self.c_sense(temp, vdd)),
            r2=tuple(value * r2_scale for value in self.r2_strips(temp, band)),
            c_body=strips,
            c_top=self.c_top(temp, band, code) * c_scale + bypassed,
            v_threshold=threshold,
            delay=self.delay(temp, vdd, band, slope, comparator),
        )

    def frequency(self, temp, vdd, band, code):
        """The delays depend on the slope at the crossing, so the slope is found first."""
        slopes = {"a": None, "b": None}
        for _ in range(3):
            side_a = self.side(temp, vdd, band, code, "a", slopes["a"])
            side_b = self.side(temp, vdd, band, code, "b", slopes["b"])
            total, half_a, half_b = period(side_a, side_b, vdd)
            if slopes["a"] is not None and abs(half_a.slope / slopes["a"] - 1) < 1e-4:
                break
            slopes = {"a": half_a.slope, "b": half_b.slope}
        return 1 / total


# What the model runs

def trim_table(blocks, band, temp=27, vdd=1.8):
    return {code: blocks.frequency(temp, vdd, band, code) for code in CODES}


def best_code(table, band):
    return min(table, key=lambda code: abs(table[code] / TARGET_HZ[band] - 1))


def search(blocks, band, step, temp=27, vdd=1.8):
    """Best code at one condition from the reset code's error and the step, then its neighbours
    until the best lies between two that are worse; {code: frequency} of the codes tried."""
    tried = {RESET_CODE: blocks.frequency(temp, vdd, band, RESET_CODE)}
    guess = RESET_CODE + round(math.log(TARGET_HZ[band] / tried[RESET_CODE]) / math.log(step))
    guess = min(max(guess, CODES[0]), CODES[-1])
    while True:
        for code in (guess - 1, guess, guess + 1):
            if code in CODES and code not in tried:
                tried[code] = blocks.frequency(temp, vdd, band, code)
        best = best_code(tried, band)
        if best == guess:
            return tried
        guess = best


def trim_figures(table, band):
    code = best_code(table, band)
    ordered = [table[code] for code in sorted(table)]
    return {
        "code": code,
        "error_pct": abs(table[code] / TARGET_HZ[band] - 1) * 100,
        "span_down_pct": (1 - min(ordered[:RESET_CODE]) / table[RESET_CODE]) * 100,
        "span_up_pct": (max(ordered[RESET_CODE + 1:]) / table[RESET_CODE] - 1) * 100,
        "step_pct": max(abs(high / low - 1) for low, high in zip(ordered, ordered[1:])) * 100,
        "spare_codes": min(code - CODES[0], CODES[-1] - code),
    }


def drift(blocks, band, code, temperatures, supplies, trim_temp=27, trim_vdd=1.8):
    """Largest deviation in % from the frequency at the trim condition, and every point's frequency."""
    reference = blocks.frequency(trim_temp, trim_vdd, band, code)
    points = {(temp, vdd): blocks.frequency(temp, vdd, band, code) for vdd in supplies for temp in temperatures}
    worst = max(abs(value / reference - 1) for value in points.values()) * 100
    return worst, reference, points


def with_mismatch(blocks, draw):
    return replace(blocks, mismatch=draw)


def mismatch_draws(count, seed, offset_sigmas, r2_sigma, c_sigma):
    """Fixed-seed draws of each side's offset, R2 and capacitor, as relative or absolute shifts;
    offset_sigmas holds each comparator's offset sigma."""
    generator = random.Random(seed)
    draws = []
    for _ in range(count):
        draws.append({
            "offset": {side: generator.gauss(0, offset_sigmas[side]) for side in "ab"},
            "r2": {side: 1 + generator.gauss(0, r2_sigma) for side in "ab"},
            "c": {side: 1 + generator.gauss(0, c_sigma) for side in "ab"},
        })
    return draws


def quadratic(points):
    """The parabola through three (x, y) points, as a function of x."""
    (x0, y0), (x1, y1), (x2, y2) = points

    def value(x):
        return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))
    return value
