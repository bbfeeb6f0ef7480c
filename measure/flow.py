# ==============================================================================
# flow.py  Slack and routing figures of the timer's OpenROAD flow
# ==============================================================================
"""Worst slack at each corner, the clock gate's margins and the router's count.

flow/sta.tcl writes one file a corner with the lines "corner = NAME",
"setup_slack_ns = X", "hold_slack_ns = Y", "gate_setup_ns = S" and
"gate_hold_ns = H". The last two are the margins of the clock gate's
enable, which the script sums itself because OpenSTA breaks the loop
through the gate. Each margin is reported as the worst of the corners.
The detailed route stage writes its metrics as JSON, where
detailedroute__route__drc_errors holds the count after the last
iteration. Run as

    python3 -m measure.flow --timing SLOW FAST --route 5_2_route.json
"""

import argparse
import json
import math
import sys

from measure.common import MeasurementError

CORNERS      = ("slow", "fast")
SLACK_NAMES  = ("setup_slack_ns", "hold_slack_ns")
GATE_NAMES   = ("gate_setup_ns", "gate_hold_ns")
TIMING_NAMES = SLACK_NAMES + GATE_NAMES
ROUTE_KEY    = "detailedroute__route__drc_errors"

# OpenSTA gives a slack of 1e30 where no constrained path ends.
NO_PATH_NS = 1e20


#---- timing -------------------------------------------------------------------
def read_timing(path):
    """(corner, {name: ns}) with every timing line of one corner's file."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}")

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in ("corner",) + TIMING_NAMES:
            raise MeasurementError(f"{path}:{number}: unexpected line '{line}'")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        values[name] = value

    for name in ("corner",) + TIMING_NAMES:
        if name not in values:
            raise MeasurementError(f"{path}: no {name}")

    numbers = {}
    for name in TIMING_NAMES:
        try:
            number = float(values[name])
        except ValueError:
            raise MeasurementError(f"{path}: {name} '{values[name]}' is not a number")
        if not math.isfinite(number):
            raise MeasurementError(f"{path}: {name} is {values[name]}")
        if abs(number) >= NO_PATH_NS:
            raise MeasurementError(f"{path}: {name} has no constrained path")
        numbers[name] = number
    return values["corner"], numbers


#---- routing ------------------------------------------------------------------
def read_route(path):
    """Detailed-route violations of the final route from the stage's metrics."""
    try:
        with open(path) as source:
            metrics = json.load(source)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg})")

    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise MeasurementError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasurementError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


#---- figures ------------------------------------------------------------------
def flow_figures(timing_paths, route_path):
    """slack_slow_ns, slack_fast_ns, route_violations, gate_setup_ns and
    gate_hold_ns, in that order."""
    timing = {}
    for path in timing_paths:
        corner, numbers = read_timing(path)
        if corner not in CORNERS:
            raise MeasurementError(f"{path}: unknown corner '{corner}'")
        if corner in timing:
            raise MeasurementError(f"{path}: corner {corner} given twice")
        timing[corner] = numbers

    missing = [corner for corner in CORNERS if corner not in timing]
    if missing:
        raise MeasurementError(f"no timing for {' and '.join(missing)}")

    figures = {f"slack_{corner}_ns": min(timing[corner][name] for name in SLACK_NAMES)
               for corner in CORNERS}
    figures["route_violations"] = read_route(route_path)
    for name in GATE_NAMES:
        figures[name] = min(timing[corner][name] for corner in CORNERS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--timing", nargs="+", required=True, metavar="FILE")
    parser.add_argument("--route", required=True, metavar="JSON")
    arguments = parser.parse_args(argv)

    try:
        figures = flow_figures(arguments.timing, arguments.route)
    except MeasurementError as error:
        print(f"measure.flow: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
