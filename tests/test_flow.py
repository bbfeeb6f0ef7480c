# ==============================================================================
# test_flow.py  Slack, clock gate and routing figures of the timer's flow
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

# The slow case has its worst slack in setup and the worse gate setup margin,
# the fast case its worst slack in hold and the worse gate hold margin. The
# route ends at 3 violations after 5 in its first iteration.
SLOW_TIMING = {"setup_slack_ns": 0.2150, "hold_slack_ns": 0.3071,
               "gate_setup_ns": 1.5831, "gate_hold_ns": 0.7418}
FAST_TIMING = {"setup_slack_ns": 0.6543, "hold_slack_ns": 0.1429,
               "gate_setup_ns": 2.0764, "gate_hold_ns": 0.3392}
EXPECTED = {"slack_slow_ns": 0.2150, "slack_fast_ns": 0.1429, "route_violations": 3,
            "gate_setup_ns": 1.5831, "gate_hold_ns": 0.3392}


#---- helpers ------------------------------------------------------------------
def timing_text(corner, setup=0.2, hold=0.1, gate_setup=1.6, gate_hold=0.7):
    return (f"corner = {corner}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
            f"gate_setup_ns = {gate_setup}\ngate_hold_ns = {gate_hold}\n")


def timing_file(tmp_path, corner, **numbers):
    path = tmp_path / f"{corner}.txt"
    path.write_text(timing_text(corner, **numbers))
    return path


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.flow", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


#---- known answers ------------------------------------------------------------
def test_cases_give_every_timing_line():
    corner, numbers = read_timing(SLOW)
    assert corner == "slow"
    assert numbers == pytest.approx(SLOW_TIMING, abs=1e-12)
    corner, numbers = read_timing(FAST)
    assert corner == "fast"
    assert numbers == pytest.approx(FAST_TIMING, abs=1e-12)
    assert read_route(ROUTE) == 3


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_corners_follow_the_files_not_their_order(order):
    figures = flow_figures(order, ROUTE)
    assert list(figures) == ["slack_slow_ns", "slack_fast_ns", "route_violations",
                             "gate_setup_ns", "gate_hold_ns"]
    assert figures == pytest.approx(EXPECTED, abs=1e-12)


@pytest.mark.parametrize("setup, hold, worst", [(-0.05, 0.2, -0.05), (0.3, -0.12, -0.12)])
def test_negative_slack_keeps_its_sign(tmp_path, setup, hold, worst):
    slow = timing_file(tmp_path, "slow", setup=setup, hold=hold)
    fast = timing_file(tmp_path, "fast", setup=0.5, hold=0.5)
    assert flow_figures([slow, fast], ROUTE)["slack_slow_ns"] == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("slow_gate, fast_gate, worst", [
    ((1.5831, 0.3392), (2.0764, 0.7418), (1.5831, 0.3392)),
    ((2.0764, 0.7418), (1.5831, 0.3392), (1.5831, 0.3392)),
    ((2.0764, 0.3392), (1.5831, 0.7418), (1.5831, 0.3392)),
    ((-0.25, 0.7418), (1.5831, -0.04), (-0.25, -0.04)),
])
def test_gate_margins_take_the_worse_corner(tmp_path, slow_gate, fast_gate, worst):
    slow = timing_file(tmp_path, "slow", gate_setup=slow_gate[0], gate_hold=slow_gate[1])
    fast = timing_file(tmp_path, "fast", gate_setup=fast_gate[0], gate_hold=fast_gate[1])
    figures = flow_figures([slow, fast], ROUTE)
    assert figures["gate_setup_ns"] == pytest.approx(worst[0], abs=1e-12)
    assert figures["gate_hold_ns"] == pytest.approx(worst[1], abs=1e-12)


def test_gate_margins_stay_out_of_the_slack(tmp_path):
    slow = timing_file(tmp_path, "slow", setup=0.2, hold=0.3, gate_setup=0.05, gate_hold=0.04)
    fast = timing_file(tmp_path, "fast", setup=0.4, hold=0.1, gate_setup=0.03, gate_hold=0.02)
    figures = flow_figures([slow, fast], ROUTE)
    assert figures["slack_slow_ns"] == pytest.approx(0.2, abs=1e-12)
    assert figures["slack_fast_ns"] == pytest.approx(0.1, abs=1e-12)


def test_command_prints_five_figures():
    done = run_module("--timing", SLOW, FAST, "--route", ROUTE)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "slack_slow_ns = 0.2150", "slack_fast_ns = 0.1429", "route_violations = 3",
        "gate_setup_ns = 1.5831", "gate_hold_ns = 0.3392"]


#---- inputs that must fail ----------------------------------------------------
VALID = timing_text("slow")


@pytest.mark.parametrize("text, reason", [
    ("", "no corner"),
    (VALID.replace("hold_slack_ns = 0.1\n", ""), "no hold_slack_ns"),
    (VALID.replace("gate_setup_ns = 1.6\n", ""), "no gate_setup_ns"),
    (VALID.replace("gate_hold_ns = 0.7\n", ""), "no gate_hold_ns"),
    (VALID.replace("hold_slack_ns = 0.1", "hold_slack_ns = fast"), "not a number"),
    (VALID.replace("gate_hold_ns = 0.7", "gate_hold_ns = 0.7 ns"), "not a number"),
    (VALID.replace("gate_setup_ns = 1.6", "gate_setup_ns ="), "not a number"),
    (VALID.replace("hold_slack_ns = 0.1", "hold_slack_ns = nan"), "is nan"),
    (VALID.replace("gate_setup_ns = 1.6", "gate_setup_ns = -inf"), "is -inf"),
    (VALID.replace("setup_slack_ns = 0.2",
                   "setup_slack_ns = 1000000000000000019884624838656.0000"), "no constrained"),
    (VALID.replace("gate_hold_ns = 0.7", "gate_hold_ns = -1e30"), "no constrained"),
    (VALID + "hold_slack_ns = 0.3\n", "given twice"),
    (VALID + "gate_setup_ns = 1.6\n", "given twice"),
    (VALID.replace("setup_slack_ns = 0.2", "setup_slack_ns 0.2"), "unexpected line"),
    (VALID.replace("gate_hold_ns", "gate_hold"), "unexpected line"),
])
def test_garbled_timing_fails(tmp_path, text, reason):
    path = tmp_path / "slow.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=reason):
        read_timing(path)


def test_unchanged_text_reads(tmp_path):
    path = tmp_path / "slow.txt"
    path.write_text(VALID)
    assert read_timing(path) == ("slow", pytest.approx(
        {"setup_slack_ns": 0.2, "hold_slack_ns": 0.1, "gate_setup_ns": 1.6, "gate_hold_ns": 0.7},
        abs=1e-12))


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
        flow_figures([SLOW, FAST, timing_file(tmp_path, "nokit")], ROUTE)


def test_command_fails_without_figures(tmp_path):
    done = run_module("--timing", SLOW, FAST, "--route", tmp_path / "none.json")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "none.json" in done.stderr


def test_command_fails_without_a_gate_margin(tmp_path):
    slow = tmp_path / "slow.txt"
    slow.write_text(VALID.replace("gate_hold_ns = 0.7\n", ""))
    done = run_module("--timing", slow, FAST, "--route", ROUTE)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "gate_hold_ns" in done.stderr
