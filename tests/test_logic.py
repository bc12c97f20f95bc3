from pathlib import Path

import pytest

from lectro.logic import LogicError, figure

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_bench():
    assert figure((CASES / "logic_bench.log").read_text(), "failures") == 0


def test_failed_checks_are_counted_past_their_messages():
    assert figure((CASES / "logic_fault.log").read_text(), "failures") == 136


def test_reset_count():
    assert figure("7 points, 4 copies\nunknown_outputs = 3\n", "unknown_outputs") == 3


@pytest.mark.parametrize("output", [
    "261 checks\n",
    "failures = 1x\n",
    "failures = -1\n",
    "failures = \n",
    "failures: 0\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_garbled_or_repeated_line_fails(output):
    with pytest.raises(LogicError):
        figure(output, "failures")
