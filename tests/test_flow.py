# ==============================================================================
# test_flow.py  Slack and routing figures of the timer's flow
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasurementError
from measure.flow import flow_figures, read_route, read_timing

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SLOW  = CASES / "flow_slow.txt"
FAST  = CASES / "flow_fast.txt"
ROUTE = CASES / "flow_route.json"

# The slow case has its worst slack in setup, the fast case in hold, and the
# route ends at 3 violations after 5 in its first iteration.
EXPECTED = {"slack_slow_ns": 0.2150, "slack_fast_ns": 0.1429, "route_violations": 3}


#---- helpers ------------------------------------------------------------------
def timing_file(tmp_path, corner, setup, hold, name=None):
    path = tmp_path / (name or f"{corner}.txt")
    path.write_text(f"corner = {corner}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")
    return path


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.flow", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


#---- known answers ------------------------------------------------------------
def test_cases_give_the_worst_of_setup_and_hold():
    assert read_timing(SLOW) == ("slow", pytest.approx(0.2150, abs=1e-12))
    assert read_timing(FAST) == ("fast", pytest.approx(0.1429, abs=1e-12))
    assert read_route(ROUTE) == 3


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_corners_follow_the_files_not_their_order(order):
    figures = flow_figures(order, ROUTE)
    assert list(figures) == ["slack_slow_ns", "slack_fast_ns", "route_violations"]
    assert figures == pytest.approx(EXPECTED, abs=1e-12)


@pytest.mark.parametrize("setup, hold, worst", [(-0.05, 0.2, -0.05), (0.3, -0.12, -0.12)])
def test_negative_slack_keeps_its_sign(tmp_path, setup, hold, worst):
    path = timing_file(tmp_path, "slow", setup, hold)
    assert read_timing(path)[1] == pytest.approx(worst, abs=1e-12)


def test_command_prints_three_figures():
    done = run_module("--timing", SLOW, FAST, "--route", ROUTE)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "slack_slow_ns = 0.2150", "slack_fast_ns = 0.1429", "route_violations = 3"]


#---- inputs that must fail ----------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    "corner = slow\nsetup_slack_ns = 0.2\n",
    "corner = slow\nsetup_slack_ns = 0.2\nhold_slack_ns = fast\n",
    "corner = slow\nsetup_slack_ns = 0.2\nhold_slack_ns = nan\n",
    "corner = slow\nsetup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.1\n",
    "corner = slow\nsetup_slack_ns = 0.2\nhold_slack_ns = 0.1\nhold_slack_ns = 0.3\n",
    "corner = slow\nsetup_slack_ns 0.2\nhold_slack_ns = 0.1\n",
])
def test_garbled_timing_fails(tmp_path, text):
    path = tmp_path / "slow.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_timing(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_timing(tmp_path / "none.txt")
    with pytest.raises(MeasurementError):
        read_route(tmp_path / "none.json")


@pytest.mark.parametrize("content", [
    "{",
    "[]",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": 2.5}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": True}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
])
def test_garbled_route_metrics_fail(tmp_path, content):
    path = tmp_path / "route.json"
    path.write_text(content)
    with pytest.raises(MeasurementError):
        read_route(path)


def test_corner_missing_twice_or_unknown_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flow_figures([SLOW], ROUTE)
    with pytest.raises(MeasurementError):
        flow_figures([SLOW, SLOW, FAST], ROUTE)
    with pytest.raises(MeasurementError):
        flow_figures([SLOW, FAST, timing_file(tmp_path, "nokit", 0.1, 0.1)], ROUTE)


def test_command_fails_without_figures(tmp_path):
    done = run_module("--timing", SLOW, FAST, "--route", tmp_path / "none.json")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "none.json" in done.stderr
