import pytest

from lectro.measure import WaveformError
from lectro.stepper import OUTPUTS, SETTLE_RISES, periods, state_table

VDD = 1.8
GATE = 360e-9


def run_table(text, events):
    """Step the state table through events of (clk level, gate level); the outputs after each."""
    states, current = {}, None
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        words = line.split()
        if words[0].isdigit() and not words[1].isdigit():
            current = int(words[0])
            states[current] = {"outputs": words[1:1 + len(OUTPUTS)], "moves": {}}
            words = words[1 + len(OUTPUTS):]
        clk, gate, arrow, following = words
        assert arrow == "->"
        states[current]["moves"][int(clk), int(gate)] = int(following)
    state, seen = 0, []
    for clk, gate in events:
        state = states[state]["moves"][clk, gate]
        seen.append(dict(zip(OUTPUTS, (word == "1s" for word in states[state]["outputs"]))))
    return seen


def code_of(outputs):
    return sum(outputs[f"trim{bit}"] << bit for bit in range(5))


def test_first_code_written_on_the_kicks():
    seen = run_table(state_table([21, 4]), [(0, 0)] * 3)
    assert code_of(seen[0]) == 21 and not seen[0]["trim_we"]
    assert seen[1]["trim_we"] and not seen[2]["trim_we"]


def test_next_code_written_at_the_fourth_rise_after_the_gate():
    kicks = [(0, 0)] * 3
    # an edge before the gate opens is not counted, then clk alternates from a rising edge
    edges = [(1, 0)] + [(level, 1) for level in [1, 0] * 7]
    seen = run_table(state_table([21, 4, 30]), kicks + edges)[len(kicks):]
    writes = [index for index, outputs in enumerate(seen) if outputs["trim_we"]]
    # rises after the gate are edges 1, 3, 5, 7 of the list, so the fourth is at index 7
    assert writes[0] == 1 + 2 * SETTLE_RISES
    assert code_of(seen[writes[0]]) == 4
    assert writes[1] == writes[0] + 3 and code_of(seen[writes[1]]) == 30
    assert not seen[writes[1] + 2]["stepper_done"] and seen[writes[1] + 3]["stepper_done"]


def test_single_code_ends_at_the_fourth_rise():
    kicks = [(0, 0)] * 3
    seen = run_table(state_table([9]), kicks + [(level, 1) for level in [1, 0] * 4])[len(kicks):]
    done = [outputs["stepper_done"] for outputs in seen]
    assert done.index(True) == 2 * SETTLE_RISES and not any(outputs["trim_we"] for outputs in seen)


def clock(edges, writes, stop):
    """A clk and a trim_we waveform of 10 ps ramps, clk rising at the first of edges."""
    time, clk, trim_we = [0.0], [0.0], [0.0]
    marks = sorted([(moment, "clk") for moment in edges] + [(moment, "we") for moment in writes])
    level = {"clk": 0.0, "we": 0.0}
    for moment, name in marks:
        time += [moment - 5e-12, moment + 5e-12]
        before = dict(level)
        level[name] = VDD - level[name] if name == "clk" else VDD
        clk += [before["clk"], level["clk"]]
        trim_we += [before["we"], level["we"]]
        if name == "we":
            level["we"] = 0.0
            time.append(moment + 1e-9)
            clk.append(level["clk"])
            trim_we.append(0.0)
    time.append(stop)
    clk.append(clk[-1])
    trim_we.append(0.0)
    return time, clk, trim_we


def stepped_clock(lengths):
    """Edges of a clock that settles at 1 us, runs the first of lengths between the third and the fourth
    rise after the gate, and each further one for 1.5 periods from its write; the writes."""
    edges, writes, moment = [], [], GATE + 100e-9
    for _ in range(SETTLE_RISES - 1):
        edges += [moment, moment + 0.5e-6]
        moment += 1e-6
    edges += [moment, moment + lengths[0] / 2]
    moment += lengths[0]
    for period in lengths[1:]:
        writes.append(moment + 1.5e-9)
        edges += [moment, moment + period / 2, moment + period]
        moment += 1.5 * period
    edges.append(moment)
    return edges, writes


def test_periods_of_each_code():
    edges, writes = stepped_clock([1e-6, 0.9e-6, 0.8e-6])
    time, clk, trim_we = clock(edges, writes, edges[-1] + 1e-9)
    found = periods(time, clk, trim_we, VDD, [5, 6, 7], GATE)
    assert found[5] == pytest.approx(1e6, rel=1e-6)
    assert found[6] == pytest.approx(1 / 0.9e-6, rel=1e-6)
    assert found[7] == pytest.approx(1 / 0.8e-6, rel=1e-6)


def test_write_away_from_its_edge_fails():
    edges, writes = stepped_clock([1e-6, 0.9e-6])
    time, clk, trim_we = clock(edges, [writes[0] + 200e-9], edges[-1] + 1e-9)
    with pytest.raises(WaveformError, match="does not follow"):
        periods(time, clk, trim_we, VDD, [5, 6], GATE)


def test_missing_write_fails():
    edges, _ = stepped_clock([1e-6, 0.9e-6])
    time, clk, trim_we = clock(edges, [], edges[-1] + 1e-9)
    with pytest.raises(WaveformError, match="0 trim writes"):
        periods(time, clk, trim_we, VDD, [5, 6], GATE)


def test_run_cut_before_the_last_period_fails():
    edges, writes = stepped_clock([1e-6, 0.9e-6])
    time, clk, trim_we = clock(edges[:-2], writes, edges[-3] + 1e-9)
    with pytest.raises(WaveformError, match="clk edges after its write"):
        periods(time, clk, trim_we, VDD, [5, 6], GATE)
