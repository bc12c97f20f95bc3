"""Frequency of the whole oscillator at a given trim code, range and condition."""

from .measure import settled_frequency
from .simulate import Stimulus, transient

TARGET_HZ = {"fast": 1.2e6, "slow": 150e3}
RESET_CODE = 17
CODES = range(32)
STEP = 1.0141
RESET_END = 100e-9
WRITE_AT = 150e-9
ENABLE_AT = 300e-9
# The slow corner runs up to about 25% below target before trim.
MARGIN = 1.35


def nominal_period(band, code):
    return STEP ** (RESET_CODE - code) / TARGET_HZ[band]


def prepare(stimulus, band):
    high = band == "slow"
    stimulus.set("rst_n", RESET_END, 1)
    stimulus.set("range", 0.0, high)
    stimulus.set("trim_range", 0.0, high)


def write(stimulus, time, code):
    stimulus.code(time, code)
    stimulus.set("trim_we", time + 20e-9, 1)
    stimulus.set("trim_we", time + 60e-9, 0)


def frequency(setting, band, code, temp=None, vdd=None, name=None):
    """One transient from enable: the code is written while disabled, then two settled cycles after one discarded."""
    stimulus = Stimulus(setting.vdd if vdd is None else vdd)
    prepare(stimulus, band)
    write(stimulus, WRITE_AT, code)
    stimulus.set("en", ENABLE_AT, 1)
    stop = ENABLE_AT + 4.5 * nominal_period(band, code) * MARGIN
    edges = transient(setting, name or f"{band}_code{code}", stimulus, stop, temp, vdd, step=_step(band))
    return settled_frequency(edges, ENABLE_AT, stop)


def stepped(setting, band):
    """One transient that writes every code in turn while running; {code: frequency}."""
    stimulus = Stimulus(setting.vdd)
    prepare(stimulus, band)
    windows, time = [], WRITE_AT
    for code in CODES:
        write(stimulus, time, code)
        if code == CODES[0]:
            stimulus.set("en", ENABLE_AT, 1)
            time = ENABLE_AT
        end = time + 4.5 * nominal_period(band, code) * MARGIN
        windows.append((code, time + 60e-9, end))
        time = end
    edges = transient(setting, f"{band}_stepped", stimulus, time, step=_step(band))
    return {code: settled_frequency(edges, start, end) for code, start, end in windows}


def _step(band):
    return 2e-9 if band == "fast" else 10e-9
