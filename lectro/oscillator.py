"""Frequency of the whole oscillator at a given trim code, range and condition."""

import importlib.util
from pathlib import Path

from . import stepper as stepping
from .measure import WaveformError, rising_edges, sample_at, settled_frequency
from .simulate import SimulationError, Stimulus, waveforms

TARGET_HZ = {"fast": 1.2e6, "slow": 150e3}
RESET_CODE = 17
CODES = range(32)
RESET_START = 20e-9
RESET_END = 100e-9
ENABLE_AT = 300e-9
# The slow corner runs up to about 25% below target before trim.
MARGIN = 1.3
# Latest end of a run, in nominal periods from enable, reached only when the oscillator runs far
# slower than expected. A run ends as soon as its last code is measured.
SETTLE_PERIODS = 5
PERIODS_PER_CODE = 2


# where code 17 sits and the step, as the generator of the timing network sizes them
_units_spec = importlib.util.spec_from_file_location("timing_units", Path(__file__).resolve().parent.parent / "circuits" / "timing_units.py")
_units = importlib.util.module_from_spec(_units_spec)
_units_spec.loader.exec_module(_units)
CENTRE_STEPS = {"fast": _units.FAST_CENTRE_STEPS, "slow": _units.SLOW_CENTRE_STEPS}
STEP = _units.STEP


def nominal_period(band, code):
    return STEP ** (RESET_CODE - code + CENTRE_STEPS[band]) / TARGET_HZ[band]


def prepare(stimulus, band):
    high = band == "slow"
    # rst_n starts high and pulses low, because the logic sees no event at time zero
    stimulus.set("rst_n", 0.0, 1)
    stimulus.set("rst_n", RESET_START, 0)
    stimulus.set("rst_n", RESET_END, 1)
    stimulus.set("range", 0.0, high)
    stimulus.set("trim_range", 0.0, high)


def frequency(setting, band, code, temp=None, vdd=None, name=None):
    """One transient from enable with the code written while disabled, measured over its third period."""
    table = _single_code(setting, band, code, temp, vdd, name or f"{band}_code{code}")
    return _first_frequency(table, setting.vdd if vdd is None else vdd, name or f"{band}_code{code}")


FREEZE_PROBES = ("v(xdut.vref)", "v(xdut.phi_a)", "v(xdut.phi_b)")


def frequency_and_freeze(setting, band, code, temp=None, vdd=None, name=None):
    """As frequency, and the mean of vref at the rising edges of phi_a and phi_b inside the measured period.

    Each comparator stores its threshold from vref as its phase rises, so this is the level that the
    crossings are made against.
    """
    supply = setting.vdd if vdd is None else vdd
    name = name or f"{band}_code{code}"
    table = _single_code(setting, band, code, temp, vdd, name, FREEZE_PROBES)
    try:
        time = table["time"]
        edges = rising_edges(time, table["v(clk)"], supply / 2)
        found = settled_frequency(edges, ENABLE_AT, discard=2, count=1)
        start, end = [edge for edge in edges if edge > ENABLE_AT][2:4]
        freezes = [moment for phase in ("v(xdut.phi_a)", "v(xdut.phi_b)")
                   for moment in rising_edges(time, table[phase], supply / 2) if start <= moment < end]
        if len(freezes) != 2:
            raise WaveformError(f"{len(freezes)} phase edges in the measured period, 2 expected")
        levels = sample_at(time, table["v(xdut.vref)"], freezes)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None
    return found, sum(levels) / len(levels)


def _single_code(setting, band, code, temp, vdd, name, probes=()):
    """Waveforms of a run from enable that ends with the fourth rising edge of clk after it."""
    stimulus = Stimulus(setting.vdd if vdd is None else vdd)
    prepare(stimulus, band)
    stimulus.set("en", ENABLE_AT, 1)
    stop = ENABLE_AT + (SETTLE_PERIODS + 1) * nominal_period(band, code) * MARGIN
    return waveforms(setting, name, stimulus, stop, temp, vdd, _longest_step(band), probes, ([code], ENABLE_AT))


def _first_frequency(table, vdd, name):
    try:
        return settled_frequency(rising_edges(table["time"], table["v(clk)"], vdd / 2), ENABLE_AT, discard=2, count=1)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None


def stepped(setting, band, codes, temp=27, vdd=1.8):
    """One transient from enable that writes each of codes in turn while running; {code: frequency}.

    The first code is written while disabled and measured as in a single-code run, each further
    one is written at a clk edge by lectro.stepper. The first edges are counted from 60 ns after
    enable.
    """
    stimulus = Stimulus(vdd)
    prepare(stimulus, band)
    stimulus.set("en", ENABLE_AT, 1)
    gate = ENABLE_AT + 60e-9
    longest = max(nominal_period(band, code) for code in codes)
    stop = gate + (SETTLE_PERIODS + PERIODS_PER_CODE * len(codes)) * longest * MARGIN
    name = f"{band}_codes{codes[0]}to{codes[-1]}"
    table = waveforms(setting, name, stimulus, stop, temp, vdd, _longest_step(band), (), (codes, gate))
    try:
        return stepping.periods(table["time"], table["v(clk)"], table["v(trim_we)"], vdd, codes, gate)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None


def chunks(codes, count):
    """codes cut into count runs of consecutive codes, as equal as they come."""
    codes = list(codes)
    size, extra = divmod(len(codes), count)
    cut, start = [], 0
    for index in range(count):
        end = start + size + (index < extra)
        cut.append(codes[start:end])
        start = end
    return cut


def _longest_step(band):
    return 20e-9 if band == "fast" else 40e-9
