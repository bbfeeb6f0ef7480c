# ==============================================================================
# crossings.py  Table of the rows at the crossings of the specification's ranges
# ==============================================================================
"""Rows by crossing from a values.csv of signoff, as an RST table.

    python3 -m measure.crossings FILE --config signoff/extra/crossings.toml \
        --cases A,B,... --run "COMMAND"

Each cell holds the worst figure of that row at that case, against the
row's own limit, with the temperature where a row runs at several. A row
outside its limit is marked "missed", a stretch row's miss "missed
(stretch)". A case that gave a row no figure is an error, because a bench
that did not run is not a pass.

A row that names its corners is judged at those cases only: `signoff sim`
runs every row at every case it is given, so a figure at another case is
shown as "-" and never judged, and a row none of whose corners is among
the cases is left out of the table and named below it.
"""

import argparse
import math
import pathlib
import sys
import tomllib

from measure.common import MeasurementError, read_values


def read_rows(config, seen=None):
    """Every [[spec]] row of a configuration, those of its includes first."""
    seen = set() if seen is None else seen
    path = pathlib.Path(config)
    if path in seen:
        return {}
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    rows = {}
    include = data.get("include") or []
    for name in [include] if isinstance(include, str) else include:
        rows.update(read_rows(name, seen))
    for spec in data.get("spec", []):
        rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"),
                              "unit": spec.get("unit", ""),
                              "stretch": bool(spec.get("stretch", False)),
                              "corners": spec.get("corners")}
    return rows


def read_cases(path):
    """(row, case, where, value) from a values.csv of signoff."""
    values = []
    for row, where, value, _ in read_values(path):
        case, _, rest = where.partition(" ")
        values.append((row, case, rest.strip(), value))
    return values


def badness(limit, value):
    """How far a value lies on the wrong side of its limits (<= 0 is met)."""
    low, high = limit["min"], limit["max"]
    return max(low - value if low is not None else -math.inf,
               value - high if high is not None else -math.inf)


def crossings_table(path, config, cases, run):
    limits = read_rows(config)
    values = read_cases(path)
    if not values:
        raise MeasurementError(f"{path}: no rows")
    present = [row for row in limits if any(v[0] == row for v in values)]
    elsewhere = [row for row in present
                 if limits[row]["corners"] is not None and not set(limits[row]["corners"]) & set(cases)]
    names = [row for row in present if row not in elsewhere]
    unknown = {v[0] for v in values} - set(limits)
    if unknown:
        raise MeasurementError(f"{path}: rows not in {config}: {', '.join(sorted(unknown))}")
    others = {v[1] for v in values} - set(cases)
    if others:
        raise MeasurementError(f"{path}: cases not asked for: {', '.join(sorted(others))}")

    lines = [f"Rows at the crossings, from ``{run}``.",
             "Each cell is the row's worst figure at that case; a temperature is",
             "named where the row runs at several, and \"-\" marks a case that is",
             "not one of the row's corners.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Row",
             "     - Limit"] + [f"     - {case}" for case in cases]
    misses = []
    for row in names:
        limit = limits[row]
        bounds = []
        if limit["min"] is not None:
            bounds.append(f">= {limit['min']:g}")
        if limit["max"] is not None:
            bounds.append(f"<= {limit['max']:g}")
        lines += [f"   * - {row}{' (stretch)' if limit['stretch'] else ''}",
                  f"     - {' and '.join(bounds)} {limit['unit']}".rstrip()]
        for case in cases:
            if limit["corners"] is not None and case not in limit["corners"]:
                lines.append("     - -")
                continue
            found = [(where, value) for name, c, where, value in values if name == row and c == case]
            if not found:
                raise MeasurementError(f"{path}: {row} has no figure at {case}")
            where, value = max(found, key=lambda item: badness(limit, item[1]))
            text = f"{value:.4g}"
            if len(found) > 1 and where:
                text += f" ({where.replace('temp=', '')} C)"
            if badness(limit, value) > 0:
                text += " missed (stretch)" if limit["stretch"] else " missed"
                misses.append(f"{row} at {case}")
            lines.append(f"     - {text}")
    lines += ["", "Missed: " + (", ".join(misses) if misses else "none") + "."]
    if elsewhere:
        lines += ["Left out, being rows of other corners only: " + ", ".join(elsewhere) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("file", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--config", required=True, help="configuration that holds the rows")
    parser.add_argument("--cases", required=True, help="crossing corners, comma-separated, in column order")
    parser.add_argument("--run", required=True, help="the command that made the file")
    arguments = parser.parse_args(argv)
    try:
        text = crossings_table(arguments.file, arguments.config,
                               [case for case in arguments.cases.split(",") if case], arguments.run)
    except MeasurementError as error:
        print(f"measure.crossings: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
