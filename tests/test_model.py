import math
from dataclasses import replace

import pytest

from lectro import model
from lectro import model_bench
from lectro.model_bench import columns, need, values
from lectro.simulate import SimulationError

VDD = 1.8

# a plain RC: R2, Cp and the switch made negligible
PLAIN = model.Side(r1=(100e3,), c_r1=(0.0,), c_x=1e-18, r_on=1e-3, c_sense=((1.0, 1e-18),), r2=(1e-3,), c_body=(0.0,), c_top=1e-12,
                   v_threshold=0.5, delay=0.0)
# the working point of the fast range
WORKING = model.Side(r1=(130e3,) * 4, c_r1=(40e-15,) * 4, c_x=30e-15, r_on=200, c_sense=((0.5, 80e-15), (0.6, 120e-15)), r2=(150e3 / 8,) * 8, c_body=(80e-15,) * 8,
                     c_top=3.3e-12, v_threshold=0.32 * VDD, delay=40e-9)


def test_plain_rc_charge_is_tau_log():
    tau = 100e3 * 1e-12
    expected = tau * math.log(1 / (1 - 0.5 / VDD))
    assert model.charge(PLAIN, VDD, 0.0).time == pytest.approx(expected, rel=1e-5)


def test_zero_with_step_and_no_parasitics():
    # with R2 the sense node steps to (1 - a) vdd and then rises with (R1 + R2) C
    side = replace(PLAIN, r2=(50e3,), v_threshold=0.7)
    a = 100e3 / 150e3
    expected = 150e3 * 1e-12 * math.log(a / (1 - 0.7 / VDD))
    assert model.charge(side, VDD, 0.0).time == pytest.approx(expected, rel=1e-4)


def test_factor_of_two_in_capacitance_is_seen():
    single = model.charge(PLAIN, VDD, 0.0).time
    double = model.charge(replace(PLAIN, c_top=2e-12), VDD, 0.0).time
    assert double == pytest.approx(2 * single, rel=1e-5)


def test_sense_capacitance_in_stretches():
    # one stretch, or the same value split at a level, give the same crossing
    single = replace(WORKING, c_sense=((0.6, 100e-15),))
    split = replace(WORKING, c_sense=((0.3, 100e-15), (0.6, 100e-15)))
    assert model.charge(single, VDD, 0.5).time == pytest.approx(model.charge(split, VDD, 0.5).time, rel=1e-9)
    # more capacitance near the threshold takes longer
    late = replace(WORKING, c_sense=((0.3, 100e-15), (0.6, 150e-15)))
    assert model.charge(late, VDD, 0.5).time > model.charge(single, VDD, 0.5).time


def test_period_adds_both_halves_and_delays():
    total, half_a, half_b = model.period(WORKING, WORKING, VDD)
    assert total == pytest.approx(half_a.time + half_b.time + 2 * WORKING.delay)
    # the working point gives about 0.45 mV/ns at the crossing and a half period near 0.42 us
    assert 0.3e6 < half_a.slope < 0.6e6
    assert 350e-9 < total / 2 < 500e-9


def test_unequal_sides_in_both_orders():
    slow_side = replace(WORKING, c_top=3.6e-12)
    forward = model.period(WORKING, slow_side, VDD)[0]
    backward = model.period(slow_side, WORKING, VDD)[0]
    assert forward == pytest.approx(backward, rel=1e-6)
    assert forward > model.period(WORKING, WORKING, VDD)[0]


def blocks_with_tc(alpha):
    """R1 with a temperature coefficient alpha per C, every other value fixed."""
    return model.Blocks(
        r1=lambda temp: (130e3 * (1 + alpha * (temp - 27)),) * 4,
        c_r1=lambda: (40e-15,) * 4,
        r2_strips=lambda temp, band: (150e3 / 8,) * 8,
        c_body=lambda band: ((80e-15,) * 8, 0.0),
        r_on=lambda temp, vdd: 200.0,
        c_x=lambda temp, vdd: 30e-15,
        c_sense=lambda temp, vdd: ((0.8, 80e-15), (1.0, 120e-15)),
        c_top=lambda temp, band, code: 3.3e-12 * 1.015 ** (model.RESET_CODE - code),
        vref=lambda temp, vdd: 0.32 * vdd,
        offset=lambda temp, vdd, comparator: 0.0,
        delay=lambda temp, vdd, band, slope, comparator: 40e-9,
    )


def test_sign_of_a_temperature_coefficient_is_seen():
    rising = blocks_with_tc(+1e-3)
    falling = blocks_with_tc(-1e-3)
    # R1 alone rising with temperature slows the oscillator when hot, and the reverse
    assert rising.frequency(85, VDD, "fast", 17) < rising.frequency(-20, VDD, "fast", 17)
    assert falling.frequency(85, VDD, "fast", 17) > falling.frequency(-20, VDD, "fast", 17)


def test_drift_is_zero_without_temperature_or_supply_terms():
    worst, reference, points = model.drift(blocks_with_tc(0.0), "fast", 17, (-20, 27, 85), (1.62, 1.8, 1.98))
    assert worst < 1e-3


def test_trim_figures_from_a_known_table():
    table = {code: 1e6 * 1.01 ** code for code in model.CODES}
    figures = model.trim_figures(table, "fast")
    assert figures["code"] == 18
    assert figures["step_pct"] == pytest.approx(1.0)
    assert figures["spare_codes"] == 13


@pytest.mark.parametrize("field,value", [("c_top", float("nan")), ("r1", None), ("r2", ()), ("c_r1", (0.0,)), ("c_sense", ((0.5, -1e-15),)), ("c_sense", ((0.5, 1e-15), (0.3, 1e-15))),
                                         ("v_threshold", 2.5)])
def test_missing_or_garbled_parameter_fails(field, value):
    with pytest.raises(model.ModelError):
        model.charge(replace(WORKING, **{field: value}), VDD, 0.0)


def test_deck_values_are_read_and_garbled_ones_fail():
    text = "offset_a_127_180 = -0.00015\nc_fast_17_127 = 4.7E-12\ncoarse              =  -5.0e-04\n"
    assert values(text, "deck") == {"offset_a_127_180": -0.00015, "c_fast_17_127": 4.7e-12}
    with pytest.raises(SimulationError):
        values("c_fast_17_127 = 4.7E-1x\n", "deck")
    with pytest.raises(SimulationError):
        values("c_fast_17_127 = 1\nc_fast_17_127 = 2\n", "deck")
    with pytest.raises(SimulationError):
        need({}, "delay_a")


def test_tables_need_their_scale_and_whole_rows():
    assert columns("temp-sweep i(v1)\n-20 1e-3\n", "temp-sweep")["i(v1)"] == [1e-3]
    with pytest.raises(SimulationError):
        columns("time i(v1)\n0 1\n", "temp-sweep")
    with pytest.raises(SimulationError):
        columns("temp-sweep i(v1)\n-20\n", "temp-sweep")


def test_search_finds_the_table_best_code():
    blocks = blocks_with_tc(0.0)
    table = model.trim_table(blocks, "fast")
    step = (table[31] / table[0]) ** (1 / 31)
    tried = model.search(blocks, "fast", step)
    assert model.best_code(tried, "fast") == model.best_code(table, "fast")
    assert len(tried) < 8


class DeckRecorder(model_bench.Blocks):
    """Keeps the block decks' lines in place of running them."""

    def __init__(self):
        super().__init__(setting=None)
        self.decks = {}

    def run(self, name, lines):
        self.decks[name] = lines
        return {f"level_{name[len('divider_'):]}": 0.576} if name.startswith("divider_") else {}


def comparators(lines):
    return {line.split()[0]: line.split()[1:-1] for line in lines if line.endswith(" lectro_comparator")}


def test_block_decks_give_each_comparator_its_phase():
    recorder = DeckRecorder()
    recorder.sense()
    recorder.offsets()
    waveform = [(0.0, 0.0), (2e-9, 0.3), (700e-9, 0.62)]
    recorder.delays("delay", 1.8, 27, "fast", waveform, {"a": 0.0, "b": 0.0}, 700e-9)
    for name, lines in recorder.decks.items():
        for ports in comparators(lines).values():
            assert len(ports) == 7, name
    sense = comparators(recorder.decks["sense_127_180"])
    assert sense["xcompa"][5] == "phia" and sense["xcompb"][5] == "phib"
    delays = comparators(recorder.decks["delay"])
    assert delays["xcompa"][5] == "phi_a" and delays["xcompb"][5] == "phi_b"


def test_offset_decks_follow_their_supply_and_divider():
    for temp, supply in model_bench.CONDITIONS:
        # a divider one unit low still has its crossing inside the ramp
        threshold = 0.3 * supply
        text = "\n".join(model_bench.offset_lines(temp, supply, threshold))
        assert f"2.502u {supply})" in text
        assert f"{threshold - 0.015:.5f} 4.016u {threshold + 0.015:.5f}" in text
        assert f".temp {temp}" in text
        tag = f"{temp + 100}_{supply * 100:.0f}"
        assert f'echo "offset_a_{tag} = ' in text and f'echo "offset_b_{tag} = ' in text
        divider = "\n".join(model_bench.divider_lines(temp, supply, tag))
        assert f'echo "level_{tag} = $&level_{tag}"' in divider and f".temp {temp}" in divider
