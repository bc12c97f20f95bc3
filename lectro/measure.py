"""Edges, periods and frequencies of a clock waveform written by ngspice's wrdata."""

import bisect
import math


class WaveformError(ValueError):
    """The waveform can't be read, or holds too few edges for what was asked."""


def read_table(text):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError("the waveform file is empty")
    names = lines[0]
    if names[0] != "time" or len(names) < 2:
        raise WaveformError(f"the first line names no time column: {' '.join(names)[:80]}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"line {number} has {len(words)} values where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"line {number} is not numeric: {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise WaveformError("the waveform has fewer than two points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError("time runs backwards: the file is garbled or two runs are mixed")
    return columns


def rising_edges(time, value, level):
    """Times where value crosses level going up, interpolated between points."""
    edges = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def periods(edges):
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def settled_frequency(edges, start, stop=math.inf, discard=1, count=2):
    """Mean frequency over `count` whole periods that begin after `start`, once `discard` periods have gone by."""
    inside = [edge for edge in edges if start < edge <= stop]
    needed = discard + count + 1
    if len(inside) < needed:
        raise WaveformError(f"{len(inside)} rising edges between {start:.4g} s and {stop:.4g} s, and {needed} are needed")
    first, last = inside[discard], inside[discard + count]
    return count / (last - first)


def sample_at(time, value, moments):
    """value at each of moments, interpolated linearly; a moment outside the waveform fails."""
    if not moments:
        raise WaveformError("no moment to sample at")
    samples = []
    for moment in moments:
        if not time[0] <= moment <= time[-1]:
            raise WaveformError(f"{moment:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
        index = bisect.bisect_left(time, moment)
        if time[index] == moment:
            samples.append(value[index])
            continue
        before, after = index - 1, index
        share = (moment - time[before]) / (time[after] - time[before])
        samples.append(value[before] + share * (value[after] - value[before]))
    return samples


def largest_step_pct(frequencies):
    """The largest ratio between neighbours, higher over lower, in percent, whichever way the list runs."""
    if len(frequencies) < 2:
        raise WaveformError("a step needs two frequencies")
    return max((max(pair) / min(pair) - 1) * 100 for pair in zip(frequencies, frequencies[1:]))


def spare_codes(table, target, codes):
    """How many codes lie between the one nearest the target and the nearer end of codes."""
    codes = list(codes)
    missing = [code for code in codes if code not in table]
    if missing:
        raise WaveformError(f"no frequency for code {missing[0]} of {codes[0]} to {codes[-1]}")
    best = min(codes, key=lambda code: abs(table[code] / target - 1))
    return min(best - codes[0], codes[-1] - best)


def largest_deviation_pct(frequencies, reference):
    """The largest distance from the reference, in percent, on either side."""
    if not frequencies:
        raise WaveformError("no frequency to compare")
    return max(abs(frequency / reference - 1) * 100 for frequency in frequencies)


def crossings(time, value, level):
    """Times where value crosses level either way, interpolated between points."""
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if (before < 0 <= after) or (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def shortest_pulse(time, value, level, start, stop):
    """The shortest whole pulse, high or low, between start and stop; the pieces cut by the window are left out."""
    inside = [edge for edge in crossings(time, value, level) if start <= edge <= stop]
    if len(inside) < 2:
        raise WaveformError(f"{len(inside)} edges between {start:.4g} s and {stop:.4g} s, and a pulse needs two")
    return min(periods(inside))


def falling_edges(time, value, level):
    """Times where value crosses level going down, interpolated between points."""
    return rising_edges(time, [-sample for sample in value], -level)


def average(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoid rule over the points inside."""
    points = [(moment, sample) for moment, sample in zip(time, value) if start <= moment <= stop]
    if len(points) < 2 or points[-1][0] <= points[0][0]:
        raise WaveformError(f"fewer than two points between {start:.4g} s and {stop:.4g} s")
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def last_cycle(time, value, vdd):
    """Duty cycle in %, and 10-90% rise and 90-10% fall times, of the last whole period of a clock."""
    rises = rising_edges(time, value, vdd / 2)
    falls = falling_edges(time, value, vdd / 2)
    if len(rises) < 2:
        raise WaveformError(f"{len(rises)} rising edges, and a whole period needs two")
    start, end = rises[-2], rises[-1]
    inside = [edge for edge in falls if start < edge < end]
    if len(inside) != 1:
        raise WaveformError(f"{len(inside)} falling edges in the last period, where one is expected")
    low, high = 0.1 * vdd, 0.9 * vdd
    rise = min(edge for edge in rising_edges(time, value, high) if edge >= start) - \
        max(edge for edge in rising_edges(time, value, low) if edge <= start)
    fall = min(edge for edge in falling_edges(time, value, low) if edge >= inside[0]) - \
        max(edge for edge in falling_edges(time, value, high) if edge <= inside[0])
    return (inside[0] - start) / (end - start) * 100, rise, fall
