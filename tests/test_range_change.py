import pytest

from lectro.measure import WaveformError
from lectro.range_change import TO_FAST, TO_SLOW, figures, periods_to_settle

VDD = 1.8


def clock(lengths, start=0.0, step=1e-9):
    """Square clock with the given periods (50% duty, 2 ns edges), sampled every step."""
    points, time = [], start
    for length in lengths:
        for offset, level in ((0, 0), (2e-9, 1), (length / 2, 1), (length / 2 + 2e-9, 0)):
            points.append((time + offset, level * VDD))
        time += length
    points.append((time, 0.0))
    return points


def table(lengths, switches, stop):
    """A wrdata-like table: clk from the periods, rng stepping at each time in switches."""
    corners = clock(lengths)
    times = sorted({round(time, 13) for time, _ in corners} | {round(t, 13) for t in switches}
                   | {round(t + 2e-9, 13) for t in switches} | {stop})
    clk, rng = [], []
    for time in times:
        before = [point for point in corners if point[0] <= time]
        after = [point for point in corners if point[0] > time]
        if before and after:
            (t0, v0), (t1, v1) = before[-1], after[0]
            clk.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
        else:
            clk.append(before[-1][1] if before else 0.0)
        level = 0.0
        for index, switch in enumerate(switches):
            share = min(max((time - switch) / 2e-9, 0.0), 1.0)
            level = share * VDD if index % 2 == 0 else (1 - share) * VDD if share > 0 else level
        rng.append(level)
    return {"time": times, "v(clk)": clk, "v(xdut.rng)": rng}


def test_clean_change_settles_at_once():
    edges = [i * 1e-6 for i in range(10)]
    assert periods_to_settle(edges, 0.5e-6, 10e-6) == 0


def test_disturbed_periods_counted():
    # two periods off by more than 1% after the change, then settled
    lengths = [1.3, 1.05, 1.0, 1.0, 1.0, 1.0]
    edges = [sum(lengths[:i]) * 1e-6 for i in range(len(lengths) + 1)]
    assert periods_to_settle(edges, 0.0, 10e-6) == 2


def test_late_disturbance_counts_everything_before_it():
    lengths = [1.0, 1.0, 1.05, 1.0, 1.0]
    edges = [sum(lengths[:i]) * 1e-6 for i in range(len(lengths) + 1)]
    assert periods_to_settle(edges, 0.0, 10e-6) == 3


def test_too_few_periods_fail():
    with pytest.raises(WaveformError):
        periods_to_settle([0.0, 1e-6, 2e-6], 0.0, 10e-6)


def _bench_table(slow_disturbed, fast_disturbed):
    """Fast periods of 0.8 us, slow ones of 6.6 us, rng switched at 6.3 us and 45.9 us, just before a rising edge."""
    fast_first = [0.8e-6] * 8
    slow = [6.6e-6 * (1.2 if slow_disturbed else 1.0)] + [6.6e-6] * 5
    fast = [0.8e-6 * (1.3 if fast_disturbed else 1.0), 0.8e-6 * (1.3 if fast_disturbed else 1.0)] + [0.8e-6] * 6
    lengths = fast_first + slow + fast
    return table(lengths, [6.3e-6, 45.9e-6], 53e-6)


@pytest.mark.parametrize("slow_disturbed,fast_disturbed,worst", [(True, False, 1), (False, True, 2)])
def test_worse_direction_is_reported_either_way(slow_disturbed, fast_disturbed, worst):
    found = figures(_bench_table(slow_disturbed, fast_disturbed), VDD)
    assert found["settle_periods"] == worst
    assert found["to_slow_periods"] == (1 if slow_disturbed else 0)
    assert found["to_fast_periods"] == (2 if fast_disturbed else 0)


def test_shortest_pulse_is_a_half_period():
    found = figures(_bench_table(False, False), VDD)
    assert found["pulse_ns"] == pytest.approx(400, abs=3)


def test_rng_that_never_changes_fails():
    with pytest.raises(WaveformError):
        figures(table([0.8e-6] * 60, [], 53e-6), VDD)


def test_windows_cover_both_changes():
    assert TO_SLOW[0] < 6e-6 < TO_SLOW[1] and TO_FAST[0] <= 40e-6 < TO_FAST[1]


def test_slow_periods_counted_until_rng_changes_back():
    # slow periods of 12 us from 6.4 us: only two end by 40 us, the third before rng changes
    # back at 54.3 us
    lengths = [0.8e-6] * 8 + [12e-6] * 4 + [0.8e-6] * 8
    found = figures(table(lengths, [6.3e-6, 54.3e-6], 60e-6), VDD)
    assert found["to_slow_periods"] == 0
    assert found["to_fast_periods"] == 0
