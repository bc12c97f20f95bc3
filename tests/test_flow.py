from pathlib import Path

import pytest

from lectro.flow import FlowError, figures

CASES = Path(__file__).resolve().parent / "cases"


def test_good_report():
    found = figures((CASES / "flow_good.txt").read_text())
    assert found == {"setup_slack_ns": "14.972", "hold_slack_ns": "0.300", "violations": "0"}


@pytest.mark.parametrize("case", ["flow_no_hold.txt", "flow_garbled.txt", "flow_fraction.txt"])
def test_bad_report_fails(case):
    with pytest.raises(FlowError):
        figures((CASES / case).read_text())


@pytest.mark.parametrize("text", ["", "hold_slack_ns = nan\n", "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n",
                                  "Number of violations = 0\n"])
def test_odd_output_fails(text):
    with pytest.raises(FlowError):
        figures(text)
