"""flow/run.py: figures from sta's output and the router's DRC report; a missing or garbled one fails.
Cases: tests/cases/flow_* (sta at slow and fast, a router's report of 21 markers with its log)."""

import importlib.util

import pytest

from conftest import CASES, ROOT

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_sta_figures():
    assert flow.slack(SLOW, "max") == pytest.approx(9992.2239)
    assert flow.slack(FAST, "min") == pytest.approx(0.2348)
    assert flow.electrical(FAST) == 0
    assert flow.antennas(SLOW) == 0


def test_negative_slack_and_counts():
    text = SLOW.replace("= 0.2612", "= -1.5000").replace("electrical_violations = 0", "electrical_violations = 3")
    assert flow.slack(text, "min") == pytest.approx(-1.5)
    assert flow.electrical(text) == 3
    assert flow.antennas(SLOW.replace("Found 0 net", "Found 2 net")) == 2


def test_drc_markers_match_log():
    assert flow.drc(DRC, ROUTE) == 21


def test_drc_clean():
    clean = ROUTE.replace("Number of violations = 21.", "Number of violations = 0.")
    assert flow.drc("", clean) == 0


@pytest.mark.parametrize("text", [
    "",                                                     # no output
    SLOW.replace("worst_max_slack_ns", "worst_max_slack"),  # renamed line
    SLOW + "worst_max_slack_ns = 1.0\n",                    # two answers
    SLOW.replace("9992.2239", "nan"),                       # not a number
    SLOW.replace("9992.2239", "1000000000000000019884624838656.0000"),  # no constrained path
])
def test_setup_slack_unreadable(text):
    with pytest.raises(flow.FlowError):
        flow.slack(text, "max")


@pytest.mark.parametrize("read", [flow.electrical, flow.antennas])
def test_counts_missing(read):
    with pytest.raises(flow.FlowError):
        read(FAST.split("worst_min")[0])


@pytest.mark.parametrize("report, log", [
    ("", ROUTE),                                                        # report emptied
    (DRC.split("violation type:", 2)[2], ROUTE),                        # markers lost
    (DRC.replace("violation type:", "violation:"), ROUTE),              # format changed
    (DRC, ROUTE.replace("[INFO DRT-0198] Complete detail routing.", "")),  # routing not finished
    (DRC, ROUTE.replace("Number of violations", "Violations")),         # count missing
])
def test_drc_garbled(report, log):
    with pytest.raises(flow.FlowError):
        flow.drc(report, log)


def test_failed_step(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "step.log", 10)
