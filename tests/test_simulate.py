from pathlib import Path

import pytest

from lectro.simulate import log_problems

CASES = Path(__file__).resolve().parent / "cases"


def problems_of(name):
    return log_problems((CASES / name).read_text())


def test_short_shim_reversal_is_not_a_failure():
    # the line seen in a trim run: the logic was 43 ps ahead when ngspice stepped back
    assert problems_of("shim_reversal_short.log") == []


def test_long_shim_reversal_fails():
    found = problems_of("shim_reversal_long.log")
    assert len(found) == 1 and "2415 ps" in found[0]


def test_other_errors_still_fail_beside_a_short_reversal():
    assert problems_of("shim_reversal_and_error.log") == ["Error: no such vector v(clk)"]


@pytest.mark.parametrize("line", ["Error: time reversal (abc->1) in Icarus Shim VPI!", "Timestep too small; time = 1e-6",
                                  "ERROR: simulation(s) aborted", "Fatal error"])
def test_unparsed_error_lines_fail(line):
    assert log_problems(line) == [line]
