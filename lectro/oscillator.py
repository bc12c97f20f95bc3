"""Frequency of the whole oscillator at a given trim code, range and condition."""

import importlib.util
from pathlib import Path

from .measure import WaveformError, rising_edges, sample_at, settled_frequency
from .simulate import SimulationError, Stimulus, transient, waveforms

TARGET_HZ = {"fast": 1.2e6, "slow": 150e3}
RESET_CODE = 17
CODES = range(32)
RESET_START = 20e-9
RESET_END = 100e-9
WRITE_AT = 150e-9
ENABLE_AT = 300e-9
# The slow corner runs up to about 25% below target before trim.
MARGIN = 1.3
# Nominal periods from enable to the end of a single-code run. vref settles for about 1.4 us after
# enable at the slow corner, nearly two fast-range periods, so the fast range needs more of them.
RUN_PERIODS = {"fast": 3.7, "slow": 3.4}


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


def write(stimulus, time, code):
    stimulus.code(time, code)
    stimulus.set("trim_we", time + 20e-9, 1)
    stimulus.set("trim_we", time + 60e-9, 0)


def frequency(setting, band, code, temp=None, vdd=None, name=None):
    """One transient from enable: the code is written while disabled, then one settled period is measured."""
    stimulus, stop = _single_code(setting, band, code, vdd)
    edges = transient(setting, name or f"{band}_code{code}", stimulus, stop, temp, vdd, _longest_step(band))
    # vref settles from vdd for about a microsecond after enable, so two periods are dropped
    return settled_frequency(edges, ENABLE_AT, stop, discard=2, count=1)


FREEZE_PROBES = ("v(xdut.vref)", "v(xdut.phi_a)", "v(xdut.phi_b)")


def frequency_and_freeze(setting, band, code, temp=None, vdd=None, name=None):
    """As frequency, and the mean of vref at the rising edges of phi_a and phi_b inside the measured period.

    Each comparator stores its threshold from vref as its phase rises, so this is the level that the
    crossings are made against.
    """
    supply = setting.vdd if vdd is None else vdd
    stimulus, stop = _single_code(setting, band, code, vdd)
    name = name or f"{band}_code{code}"
    table = waveforms(setting, name, stimulus, stop, temp, vdd, _longest_step(band), FREEZE_PROBES)
    try:
        time = table["time"]
        edges = rising_edges(time, table["v(clk)"], supply / 2)
        found = settled_frequency(edges, ENABLE_AT, stop, discard=2, count=1)
        start, end = [edge for edge in edges if edge > ENABLE_AT][2:4]
        freezes = [moment for phase in ("v(xdut.phi_a)", "v(xdut.phi_b)")
                   for moment in rising_edges(time, table[phase], supply / 2) if start <= moment < end]
        if len(freezes) != 2:
            raise WaveformError(f"{len(freezes)} phase edges in the measured period, 2 expected")
        levels = sample_at(time, table["v(xdut.vref)"], freezes)
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None
    return found, sum(levels) / len(levels)


def _single_code(setting, band, code, vdd):
    stimulus = Stimulus(setting.vdd if vdd is None else vdd)
    prepare(stimulus, band)
    write(stimulus, WRITE_AT, code)
    stimulus.set("en", ENABLE_AT, 1)
    return stimulus, ENABLE_AT + RUN_PERIODS[band] * nominal_period(band, code) * MARGIN


def stepped(setting, band, codes, temp=27, vdd=1.8):
    """One transient from enable that writes each of codes in turn while running; {code: frequency}.

    Each code is measured over one whole period after the one that holds its write. In the
    whole-oscillator runs so far, successive settled periods agreed within 0.01%, so a second
    period would add simulation time and no information.
    """
    stimulus = Stimulus(vdd)
    prepare(stimulus, band)
    write(stimulus, WRITE_AT, codes[0])
    stimulus.set("en", ENABLE_AT, 1)
    windows, time = [], ENABLE_AT
    for code in codes:
        if code != codes[0]:
            write(stimulus, time, code)
        # the first window also holds the start-up and the long first period while vref settles
        periods = 5.0 if code == codes[0] else 2.0
        end = time + periods * nominal_period(band, code) * MARGIN
        windows.append((code, time + 60e-9, end))
        time = end
    edges = transient(setting, f"{band}_codes{codes[0]}to{codes[-1]}", stimulus, time, temp, vdd, _longest_step(band))
    # The period that holds the write is cut off by starting after it; the next one is whole.
    # After enable, the first window also drops two periods while vref settles.
    return {code: settled_frequency(edges, start, end, discard=2 if code == codes[0] else 0, count=1)
            for code, start, end in windows}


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
