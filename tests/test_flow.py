"""Flow report parsing."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from nectar.flow import FlowError, drc_count, route_metrics, worst, worst_slack

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing_slow.log").read_text()


def test_drc_report_counts():
    print("two listed violations, and an empty report")
    assert drc_count((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert drc_count("") == 0


def test_route_metrics_known():
    print("route metrics with 2 DRC errors and 1 antenna net")
    assert route_metrics((CASES / "flow_route_metrics.json").read_text()) == (2, 1)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    "[0, 0]",
    "{\"detailedroute__route__drc_errors\": 0}",
    "{\"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": -1, \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": 1.5, \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\", \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": true, \"detailedroute__antenna__violating__nets\": 0}",
])
def test_route_metrics_garbled(text):
    print(f"garbled or incomplete route metrics: {text!r}")
    with pytest.raises(FlowError):
        route_metrics(text)


def test_worst_slack_known():
    print("setup and hold slack of a timing log")
    assert worst_slack(TIMING, "max") == pytest.approx(0.2043, abs=1e-6)
    assert worst_slack(TIMING, "min") == pytest.approx(0.3855, abs=1e-6)


def test_worst_slack_negative():
    print("a negative slack keeps its sign")
    text = TIMING.replace("worst slack max 0.2043", "worst slack max -0.1520")
    assert worst_slack(text, "max") == pytest.approx(-0.152, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("worst slack max 0.2043\n", ""),
    TIMING + "worst slack max 0.1000\n",
    TIMING.replace("worst slack max 0.2043", "worst slack max 0.2o43"),
    TIMING.replace("worst slack max 0.2043", "worst slack max nan"),
    TIMING.replace("worst slack max 0.2043", "worst slack max INF"),
    TIMING.replace("worst slack max 0.2043", "worst slack max 1e+30"),
])
def test_worst_slack_garbled(text):
    print("missing, repeated or garbled setup slack")
    with pytest.raises(FlowError):
        worst_slack(text, "max")


def test_worst_over_corners_both_orders():
    print("the worst corner wins whichever comes first")
    assert worst({"slow": -0.1, "fast": 0.2}) == -0.1
    assert worst({"slow": 0.2, "fast": -0.1}) == -0.1
    assert worst({"slow": 0.3, "fast": 0.05}) == 0.05
    with pytest.raises(FlowError):
        worst({})


def test_flow_without_flow_home(tmp_path):
    print("a missing flow fails with no figures")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, "-m", "nectar.flow", "--out", str(tmp_path / "work")],
                            capture_output=True, text=True, env=environment,
                            cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert " = " not in result.stdout
