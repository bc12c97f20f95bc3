import os
import subprocess
import sys
from pathlib import Path

import pytest

from lectro.measure import (WaveformError, largest_deviation_pct, largest_step_pct, periods, read_table, rising_edges,
                            sample_at, settled_frequency, shortest_pulse, spare_codes)
from lectro.oscillator import chunks

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def edges_of(name, level=0.9):
    table = read_table((CASES / name).read_text())
    return rising_edges(table["time"], table["v(clk)"], level)


def test_square_wave_frequency():
    frequency = settled_frequency(edges_of("square_1mhz.txt"), start=0)
    assert frequency == pytest.approx(1e6, rel=1e-4)


def test_only_rising_edges_count():
    # counting both edges would report 2 MHz
    assert len(edges_of("square_1mhz.txt")) == 6


def test_swapped_edges_give_rising_times():
    # the wave starts high with 30% duty, so its first rising edge is at 0.85 us and its first falling one at 0.15 us
    edges = edges_of("swapped_edges_30pct.txt")
    assert edges[0] == pytest.approx(0.851e-6, abs=2e-9)
    assert settled_frequency(edges, start=0) == pytest.approx(1e6, rel=1e-4)


def test_unequal_periods_measured_where_they_are():
    edges = edges_of("unequal_periods.txt")
    assert periods(edges)[0] == pytest.approx(1e-6, rel=1e-4)
    assert periods(edges)[-1] == pytest.approx(1.05e-6, rel=1e-4)
    assert settled_frequency(edges, start=0, discard=3, count=1) == pytest.approx(1 / 1.05e-6, rel=1e-4)


@pytest.mark.parametrize("values", [[1.0, 1.02, 1.03], [1.03, 1.02, 1.0]])
def test_largest_step_either_order(values):
    assert largest_step_pct(values) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("values", [[0.99, 1.0, 1.012], [1.012, 1.0, 0.99]])
def test_largest_deviation_either_side(values):
    assert largest_deviation_pct(values, 1.0) == pytest.approx(1.2, rel=1e-3)


def test_deviation_below_reference_is_positive():
    assert largest_deviation_pct([0.98, 1.0], 1.0) == pytest.approx(2.0, rel=1e-3)


def test_too_few_edges_fail():
    with pytest.raises(WaveformError, match="rising edges"):
        settled_frequency(edges_of("square_1mhz.txt"), start=4e-6)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt"])
def test_broken_output_fails(name):
    with pytest.raises(WaveformError, match="line"):
        read_table((CASES / name).read_text())


def test_empty_output_fails():
    with pytest.raises(WaveformError, match="empty"):
        read_table("")


def test_failed_simulation_exits_nonzero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "-m", "lectro.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "trim bench failed" in done.stderr


@pytest.mark.parametrize("name", ["short_pulse_first.txt", "short_pulse_last.txt"])
def test_shortest_pulse_found_either_order(name):
    table = read_table((CASES / name).read_text())
    width = shortest_pulse(table["time"], table["v(clk)"], 0.9, 0.0, 6e-6)
    assert width == pytest.approx(40e-9, abs=1e-9)


def test_pulse_cut_by_window_is_left_out():
    table = read_table((CASES / "square_1mhz.txt").read_text())
    # the window opens 10 ns before a falling edge; that 10 ns piece is not a pulse
    width = shortest_pulse(table["time"], table["v(clk)"], 0.9, 0.741e-6, 6e-6)
    assert width == pytest.approx(0.5e-6, rel=1e-3)


def codes_of(name):
    rows = (line.split() for line in (CASES / name).read_text().splitlines())
    return {int(code): float(frequency) for code, frequency in rows}


@pytest.mark.parametrize("name", ["trim_best_29.txt", "trim_best_2_falling.txt"])
def test_spare_codes_either_end(name):
    assert spare_codes(codes_of(name), 1.2e6, range(32)) == 2


def test_spare_codes_missing_code_fails():
    with pytest.raises(WaveformError, match="code 31"):
        spare_codes(codes_of("trim_code_missing.txt"), 1.2e6, range(32))


def test_chunks_cover_every_code_once():
    cut = chunks(range(32), 4)
    assert [len(part) for part in cut] == [8, 8, 8, 8]
    assert [code for part in cut for code in part] == list(range(32))
    assert [len(part) for part in chunks(range(32), 3)] == [11, 11, 10]


def trapezoid_clock(period, high, edge, cycles, vdd=1.8):
    """A clock starting low, rising at 0 with linear edges of `edge` seconds, high for `high` seconds a period."""
    time, value = [], []
    for cycle in range(cycles):
        start = cycle * period
        for moment, level in ((start, 0.0), (start + edge, vdd), (start + high, vdd), (start + high + edge, 0.0)):
            time.append(moment)
            value.append(level)
    time.append(cycles * period)
    value.append(0.0)
    return time, value


def test_last_cycle_of_a_known_clock():
    from lectro.measure import last_cycle
    time, value = trapezoid_clock(1e-6, 0.3e-6, 1e-9, 4)
    duty, rise, fall = last_cycle(time, value, 1.8)
    # high from mid-rise to mid-fall: 300 ns of a microsecond
    assert duty == pytest.approx(30.0, abs=1e-6)
    assert rise == pytest.approx(0.8e-9, rel=1e-6)
    assert fall == pytest.approx(0.8e-9, rel=1e-6)


def test_last_cycle_sees_swapped_duty():
    from lectro.measure import last_cycle
    time, value = trapezoid_clock(1e-6, 0.7e-6, 1e-9, 4)
    assert last_cycle(time, value, 1.8)[0] == pytest.approx(70.0, abs=1e-6)


def test_last_cycle_needs_a_whole_period():
    from lectro.measure import WaveformError, last_cycle
    time, value = trapezoid_clock(1e-6, 0.3e-6, 1e-9, 1)
    with pytest.raises(WaveformError):
        last_cycle(time[:3], value[:3], 1.8)


def test_average_of_a_ramp_and_a_window_without_points():
    from lectro.measure import WaveformError, average
    assert average([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.0, 2.0) == pytest.approx(1.0)
    assert average([0.0, 1.0, 2.0], [4.0, 2.0, 0.0], 0.0, 1.0) == pytest.approx(3.0)
    with pytest.raises(WaveformError):
        average([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.2, 1.8)


def test_sample_at_interpolates_between_points():
    time = [0.0, 1.0, 2.0, 4.0]
    value = [0.0, 10.0, 20.0, 0.0]
    assert sample_at(time, value, [0.5, 2.0, 3.0]) == [5.0, 20.0, 10.0]


def test_sample_at_keeps_the_order_of_the_moments():
    time = [0.0, 1.0, 2.0]
    value = [1.0, 3.0, 2.0]
    assert sample_at(time, value, [2.0, 0.0]) == [2.0, 1.0]


def test_sample_at_outside_the_waveform_fails():
    with pytest.raises(WaveformError):
        sample_at([0.0, 1.0], [0.0, 1.0], [1.5])
    with pytest.raises(WaveformError):
        sample_at([0.0, 1.0], [0.0, 1.0], [])
