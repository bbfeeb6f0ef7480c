# ==============================================================================
# datasheet.py  Datasheet of the amplifier from a sign-off run
# ==============================================================================
"""Writes the datasheet of bigbandlna from a sign-off run folder.

    python3 -m measure.datasheet RUN_FOLDER --run "TEXT" --out doc/datasheet.md
        [--diff-run DIFF_FOLDER --diff-run-text "TEXT"]

With --diff-run, the differential version gets its own section from the
sign-off run of its configuration.
"""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

from measure.common import MeasurementError, read_values

#---- inputs -------------------------------------------------------------------
CONFIG       = "signoff/bigbandlna.toml"
NETLIST      = "circuit/bigbandlna.sp"
TOP          = "bigbandlna"
DIFF_CONFIG  = "signoff/bigbandlna_diff.toml"
DIFF_NETLIST = "circuit/bigbandlna_diff.sp"
DIFF_TOP     = "bigbandlna_diff"

EXTRACTED      = re.compile(r"^\* (\w+), extracted by ")
BLOCKS         = {"bias", "booster", "power_switch", "level_shifter", "gain_switch"}

# The model bench's figures that come from, or against, its transistor runs
MODEL_AGAINST     = {"model.gain_error_db", "model.iip3_gap_db"}
MODEL_TRANSISTORS = {"model.two_tone_iip3_dbm"}
TABLE_COLUMNS  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_COLUMNS  = ["name", "value", "unit"]
STATUS_WORDS   = ("not measured", "measured", "missed", "met")

#---- pins ---------------------------------------------------------------------
PINS = [
    ("rfin",  "input",  "RF",   "Amplifier input from the 50 ohm antenna path, DC-blocked on chip"),
    ("rfout", "output", "RF",   "Amplifier output into the mixer input (50 ohm in parallel with 50 fF), "
                                "DC-blocked on chip"),
    ("vdd",   "supply", "vdd",  "Supply of the stages, bias, power switch and level shifters"),
    ("vddl",  "supply", "vddl", "Supply of the boost buffer, the low side of the level shifters "
                                "and the booster timer"),
    ("vss",   "ground", "vss",  "Common ground"),
    ("iref",  "input",  "vdd",  "Reference current from the receiver's bias generator, which follows en. The wake "
                                "rows assume 150 uA rising over 2 ns, with 0.2 pF from iref to vdd. A reference that "
                                "steps in 1 ns takes the wake overshoot at fast over 1 dB; the wake-up stays within "
                                "its limit"),
    ("en",    "input",  "vddl", "Enable, high for receive. Low powers the amplifier down and clamps vdda to vss. Hold "
                                "en low until vdd and vddl have settled. The timer is cleared only while en is low, "
                                "and with en high through a supply ramp of tens of nanoseconds an HBT exceeds 1.5 V "
                                "at fast"),
    ("boost", "input",  "vddl", "Booster pulse from the booster timer, high for 50 to 55 ns after en rises"),
    ("gain_lo", "input", "vddl", "Low-gain mode, high for about 9 dB less gain; may change while receiving"),
]

# The differential version shares every pin but the output.
SHARED_PINS = {row[0]: row for row in PINS}
DIFF_PINS = [
    SHARED_PINS["rfin"],
    ("rfoutp", "output", "RF", "Output of the balun's driven side into the mixer's differential input "
                               "(50 ohm in parallel with 50 fF), DC-blocked on chip"),
    ("rfoutn", "output", "RF", "Output of the balun's common-base side, in antiphase with rfoutp "
                               "(50 ohm in parallel with 50 fF), DC-blocked on chip"),
    *[SHARED_PINS[pin] for pin in ("vdd", "vddl", "vss", "iref", "en", "boost", "gain_lo")],
]

#---- block diagram ------------------------------------------------------------
# The coil values are filled in from the netlist, and every block of the
# netlist must be named here.
DIAGRAM_BLOCKS = {"level_shifter", "sg13g2_buf_2", "power_switch", "bias", "booster", "core", "coil",
                  "gain_switch"}
DIAGRAM_COILS  = ["XLB", "XLE1", "XLC1", "XLE2", "XLC2"]
DIAGRAM = """\
 en --------------> level_shifter -------> power_switch ----> vdda
 boost -> sg13g2_buf_2 -> level_shifter -> booster
 gain_lo ---------> level_shifter -------> gain_switch -----> casc_lo
 iref ------------------------------------> bias -----------> filt1, filt2, casc, half
                                                                    |
 rfin -> L_B {XLB:<6} -> core stage 1 (Q1, Q2) ------> core stage 2 (Q3, Q4) -> rfout
                     {first:<30}{second}"""

DIFF_DIAGRAM_BLOCKS = {"level_shifter", "sg13g2_buf_2", "power_switch", "bias", "bias_pair", "booster",
                       "booster_pair", "core_diff", "coil", "gain_switch"}
DIFF_DIAGRAM_COILS  = ["XLB", "XLE1", "XLC1", "XLE2p", "XLE2n", "XLT", "XLC2p", "XLC2n"]
DIFF_DIAGRAM = """\
 en --------------> level_shifter -------> power_switch ----> vdda
 boost -> sg13g2_buf_2 -> level_shifter -> booster, booster_pair
 gain_lo ---------> level_shifter -------> gain_switch -----> casc_lo
 iref ------------------------------------> bias -----------> filt1, casc
                                            | pgate
                                            v
                                            bias_pair ------> filtp
                                                              |
 rfin -> L_B {XLB:<6} -> core stage 1 (Q1, Q2) ------> balun p side (Q3p, Q4p) -> rfoutp
                     {first:<32}{p_side}
                                                     |
                                                     tail, {tail} to vss
                                                     |
                                                     balun n side (Q3n, Q4n) -> rfoutn
                                                     {n_side}"""

#---- plots --------------------------------------------------------------------
PLOTS = [
    ("sparams.png", "S-parameters",
     "S21, S11 and S22 at every corner, with the band shaded and the limits of gain and input match."),
    ("stability.png", "Stability",
     "Rollett K and B1 from 0.1 to 100 GHz at every corner, against their limits."),
    ("noise_figure.png", "Noise figure",
     "Noise figure across the band at every corner, from .noise with the source at 290 K."),
    ("wake.png", "Wake-up",
     "Gain envelope of the 18 GHz tone at tt after en rises, for both en phases against the clock, "
     "with the 1 dB band around the settled gain and the wake-up limit."),
    ("model_compression.png", "Model compression",
     "Output power and gain of the behavioural model against input power at 18 GHz, from "
     "doc/records/model_compression.csv, whose first line names the run that made it."),
    ("model_iip3_band.png", "Model IIP3",
     "IIP3 of the behavioural model refitted at each frequency, from "
     "doc/records/model_iip3_band.csv, whose first line names the run that made it. "
     "The iip3 row applies at 18 GHz."),
    ("core_layout.png", "Core layout",
     "The drawn core, whose extraction every transistor bench simulates."),
]

DIFF_PLOTS = [
    ("sparams_diff.png", "Differential S-parameters",
     "S21 and S31 to the two outputs, the mixed-mode gain S_ds21 and S11 at every corner, with the band "
     "shaded and the limits of gain and input match. The lower panel gives the amplitude and phase "
     "imbalance between the outputs across the band, against their limits."),
]

MODE_PLOTS = [
    ("sparams_modes.png", "S21 in both gain modes",
     "S21 in high gain (solid) and low gain (dashed) at every corner, from the sp_low bench, with the band "
     "shaded and the gain limit of each mode."),
]

DIFF_MODE_PLOTS = [
    ("sparams_modes_diff.png", "Differential S_ds21 in both gain modes",
     "S_ds21 in high gain (solid) and low gain (dashed) at every corner, from the differential sp_low "
     "bench, with the band shaded and the gain limit of each mode."),
]

#---- gain modes ---------------------------------------------------------------
# Rows that the specification sets in both modes, as (parameter, high, low).
MODE_PAIRS = [
    ("Lowest S21, 12 to 24 GHz",          "gain",         "gain_low"),
    ("Highest S11, 12 to 24 GHz",         "input_match",  "input_match_low"),
    ("Lowest Rollett K, 0.1 to 100 GHz",  "stability_k",  "stability_k_low"),
    ("Lowest B1, 0.1 to 100 GHz",         "stability_b",  "stability_b_low"),
    ("Highest noise figure, 12 to 24 GHz", "noise_figure", "noise_figure_low"),
    ("Gain move after 50 mV vdd steps",   "supply_step",  "supply_step_low"),
    ("Supply power",                      "supply_power", "supply_power_low"),
]

DIFF_MODE_PAIRS = [
    ("Lowest S_ds21, 12 to 24 GHz",       "gain",         "gain_low"),
    ("Highest S11, 12 to 24 GHz",         "input_match",  "input_match_low"),
    ("Lowest Rollett K, 0.1 to 100 GHz",  "stability_k",  "stability_k_low"),
    ("Lowest B1, 0.1 to 100 GHz",         "stability_b",  "stability_b_low"),
]

TAIL_LINE = re.compile(r"^z_tail_(12|24)_ohm\s*=\s*(\S+)$")


#---- configuration ------------------------------------------------------------
def read_configuration(config, seen=None):
    """Corners and [[spec]] rows of a configuration, those of its includes first."""
    seen = set() if seen is None else seen
    path = pathlib.Path(config)
    if path in seen:
        return {"corners": [], "rows": []}
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    result = {"corners": [], "rows": []}
    include = data.get("include") or []
    for name in [include] if isinstance(include, str) else include:
        included = read_configuration(name, seen)
        result["corners"] += included["corners"]
        result["rows"] += included["rows"]

    result["corners"] += data.get("corner", [])
    for spec in data.get("spec", []):
        name = spec.get("name")
        if not isinstance(name, str) or not isinstance(spec.get("figure"), str) or "." not in spec["figure"]:
            raise MeasurementError(f"{path}: a [[spec]] row without a name or a bench.figure")
        if spec.get("min") is None and spec.get("max") is None and not spec.get("stretch"):
            raise MeasurementError(f"{path}: row {name} has neither min nor max and is not a stretch row")
        result["rows"].append(spec)
    return result


def find_row(configuration, name):
    for row in configuration["rows"]:
        if row["name"] == name:
            return row
    raise MeasurementError(f"the configuration has no row {name}")


def limit_text(row):
    """A row's limits as signoff's table.md gives them."""
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "no limit"


def limit_cell(row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "no limit"
    text = f"{low:g} to {high:g}" if low is not None and high is not None else limit_text(row)
    return f"{text} {row.get('unit', '')}".rstrip()


#---- run folder ---------------------------------------------------------------
def run_folder(where):
    """Folder name of one run of a bench ('fast temp=85' is fast_temp_85)."""
    return where.replace(" ", "_").replace("=", "_")


def split_table_line(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|") and not line.endswith("\\|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """Rows of signoff's table.md, each a dict of its columns and line number."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if len(numbered) < 2 or split_table_line(numbered[0][1]) != TABLE_COLUMNS:
        raise MeasurementError(f"{path}: no header line | {' | '.join(TABLE_COLUMNS)} |")
    rule = split_table_line(numbered[1][1])
    if rule is None or len(rule) != len(TABLE_COLUMNS) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        raise MeasurementError(f"{path}: line {numbered[1][0]} is not the rule under the header")

    rows = []
    for number, line in numbered[2:]:
        cells = split_table_line(line)
        if cells is None or len(cells) != len(TABLE_COLUMNS):
            raise MeasurementError(f"{path}: line {number} is not a row of {len(TABLE_COLUMNS)} columns")
        rows.append(dict(zip(TABLE_COLUMNS, cells), line=number))
    return rows


def status_word(path, entry):
    for word in STATUS_WORDS:
        if entry["Status"] == word or entry["Status"].startswith(word + " "):
            return word
    raise MeasurementError(f"{path}: line {entry['line']} status '{entry['Status']}' is not understood")


def read_verdict(path):
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str) or not verdict:
        raise MeasurementError(f"{path}: no verdict")
    return verdict


def read_model_parameters(path):
    """(name, value, unit) rows of a model_parameters.csv, in file order."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    lines = [(number, fields) for number, fields in enumerate(lines, start=1) if fields]
    if not lines or [field.strip() for field in lines[0][1]] != MODEL_COLUMNS:
        raise MeasurementError(f"{path}: no header line {','.join(MODEL_COLUMNS)}")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no parameters")

    parameters, names = [], set()
    for number, fields in lines[1:]:
        if len(fields) != len(MODEL_COLUMNS):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} columns, expected 3")
        name, text, unit = (field.strip() for field in fields)
        if not name or name in names:
            raise MeasurementError(f"{path}: line {number} has an empty or repeated name")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: line {number} value is not numeric") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number} value is not finite")
        names.add(name)
        parameters.append((name, value, unit))
    return parameters


#---- netlist ------------------------------------------------------------------
def read_top(path, top=TOP):
    """Ports and instances (name, subcircuit, parameters) of the top subcircuit."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, instances, inside = None, [], False
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == top:
            ports, inside = [token for token in tokens[2:] if "=" not in token], True
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0][0] in "xX":
            names = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            instances.append((tokens[0], names[-1], parameters))
    if ports is None:
        raise MeasurementError(f"{path}: no .subckt {top}")
    return ports, instances


def spice_henry(text):
    scale = {"p": "pH", "n": "nH", "u": "uH"}
    match = re.fullmatch(r"([0-9.]+)([pnu])", text.strip().lower())
    return f"{match.group(1)} {scale[match.group(2)]}" if match else text


def diagram_coils(path, top, pins, drawn_blocks, drawn_coils):
    """Coil values of a top-level netlist whose pins and blocks match its diagram."""
    ports, instances = read_top(path, top)
    if ports != [pin for pin, *_ in pins]:
        raise MeasurementError(
            f"{path}: ports {' '.join(ports)} differ from the datasheet's pins "
            f"{' '.join(pin for pin, *_ in pins)}")

    blocks = {block for _, block, _ in instances}
    if blocks != drawn_blocks:
        raise MeasurementError(
            f"{path}: blocks {', '.join(sorted(blocks ^ drawn_blocks))} differ from the block diagram")
    coils = {name: parameters.get("l") for name, block, parameters in instances if block == "coil"}
    if set(coils) != set(drawn_coils) or None in coils.values():
        raise MeasurementError(f"{path}: coils {', '.join(sorted(coils))} differ from the block diagram")
    return {name: spice_henry(value) for name, value in coils.items()}


def differential_block_diagram(path):
    henry = diagram_coils(path, DIFF_TOP, DIFF_PINS, DIFF_DIAGRAM_BLOCKS, DIFF_DIAGRAM_COILS)
    return DIFF_DIAGRAM.format(XLB=henry["XLB"],
                               first=f"L_E1 {henry['XLE1']}, L_C1 {henry['XLC1']}",
                               p_side=f"L_E2p {henry['XLE2p']}, L_C2p {henry['XLC2p']}",
                               tail=f"L_T {henry['XLT']}",
                               n_side=f"L_E2n {henry['XLE2n']}, L_C2n {henry['XLC2n']}")


def block_diagram(path):
    henry = diagram_coils(path, TOP, PINS, DIAGRAM_BLOCKS, DIAGRAM_COILS)
    return DIAGRAM.format(XLB=henry["XLB"],
                          first=f"L_E1 {henry['XLE1']}, L_C1 {henry['XLC1']}",
                          second=f"L_E2 {henry['XLE2']}, L_C2 {henry['XLC2']}")


#---- figures ------------------------------------------------------------------
def number(value):
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".rstrip()


def worst_entry(row, entries):
    """(where, value, side) of the worst entry; side names the nearer limit.

    A row with one limit takes its least or greatest value. A row with both
    takes the value with the smallest margin to either, and the first of
    equal ones.
    """
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        def margin(entry):
            return min(entry[1] - low, high - entry[1])
        where, value = min(entries, key=margin)
        return where, value, "lower limit" if value - low <= high - value else "upper limit"
    if low is not None:
        where, value = min(entries, key=lambda entry: entry[1])
    else:
        where, value = max(entries, key=lambda entry: entry[1])
    return where, value, None


def corner_of(where):
    corner, _, rest = where.partition(" ")
    return corner, rest.strip()


def run_at(row, entries):
    """The corners a row was run at, with its temperatures or samples."""
    corners, extras = [], {}
    for where, _ in entries:
        corner, rest = corner_of(where)
        if corner not in extras:
            corners.append(corner)
            extras[corner] = []
        if rest:
            extras[corner].append(rest)

    first = extras[corners[0]]
    if not first:
        if any(extras[corner] for corner in corners):
            return ", ".join(where for where, _ in entries)
        return ", ".join(corners)
    if any(extras[corner] != first for corner in corners):
        return ", ".join(where for where, _ in entries)
    if row.get("samples") and all(extra.startswith("sample ") for extra in first):
        return f"{', '.join(corners)}, {len(first)} mismatch samples"
    return f"{', '.join(corners)}, each at {' and '.join(first)}"


def bench_source(run, bench, figure, where):
    """Netlist or view that gave one figure, read from the run's own cells."""
    if bench == "timer":
        return "logic simulation"
    if bench == "flow":
        return "routed layout"
    if bench == "model" and figure not in MODEL_AGAINST | MODEL_TRANSISTORS:
        return "model"

    path = pathlib.Path(run) / "spec" / bench / run_folder(where) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    extracted = {match.group(1) for match in map(EXTRACTED.match, lines) if match}

    if BLOCKS <= extracted:
        netlist = "extracted" if "core" in extracted else "extracted blocks, schematic core"
    else:
        netlist = "extracted core" if "core" in extracted else "schematic"
    return f"model against {netlist}" if figure in MODEL_AGAINST else netlist


def unmeasured_source(bench):
    return {"timer": "logic simulation", "flow": "routed layout", "model": "model"}.get(bench, "transistors")


def read_entries(path, configuration):
    """(where, value) of every row of the configuration, in values.csv order."""
    entries = {row["name"]: [] for row in configuration["rows"]}
    for name, where, value, _ in read_values(path):
        if name not in entries:
            raise MeasurementError(f"{path}: row {name} is not in the configuration")
        if any(where == seen for seen, _ in entries[name]):
            raise MeasurementError(f"{path}: row {name} at {where} twice")
        entries[name].append((where, value))
    return entries


def characteristics(run, configuration, entries):
    """One dict of datasheet cells per row of the configuration, in its order."""
    run = pathlib.Path(run)
    values_path = run / "spec" / "values.csv"
    table_path = run / "spec" / "table.md"
    table = read_table(table_path)
    rows = configuration["rows"]

    if len(table) != len(rows):
        raise MeasurementError(
            f"{table_path}: {len(table)} rows, but the configuration has {len(rows)}; "
            "the run and the configuration differ")

    result = []
    for row, line in zip(rows, table):
        name, unit = row["name"], row.get("unit", "")
        if line["Limit"] != limit_text(row) or line["Unit"] != unit:
            raise MeasurementError(
                f"{table_path}: line {line['line']} gives '{line['Limit']}' {line['Unit']}, "
                f"but row {name} is {limit_text(row)} {unit}; the run and the configuration differ")
        status = status_word(table_path, line)
        found = entries[name]
        if status == "not measured" and found:
            raise MeasurementError(f"{table_path}: line {line['line']} says row {name} is not measured, "
                                   f"but {values_path} holds it")
        if status != "not measured" and not found:
            raise MeasurementError(f"{values_path}: row {name} of the limits is absent")

        bench = row["figure"].split(".")[0]
        cells = {
            "name":   name,
            "about":  line["Row"] + (" (stretch)" if row.get("stretch") else ""),
            "limit":  limit_cell(row),
            "status": status,
        }

        if not found:
            cells.update(typical="not measured", worst="not measured",
                         source=unmeasured_source(bench), corners="none")
            result.append(cells)
            continue

        typical = [(where, value) for where, value in found if corner_of(where)[0] == "tt"]
        if typical and row.get("min") is None and row.get("max") is None:
            values = [value for _, value in typical]
            cells["typical"] = f"{number(min(values))} to {with_unit(max(values), unit)}"
        elif typical:
            where, value, _ = worst_entry(row, typical)
            extra = corner_of(where)[1]
            cells["typical"] = with_unit(value, unit) + (f" ({extra})" if len(typical) > 1 and extra else "")
        else:
            cells["typical"] = "not run"

        if row.get("corners") == ["tt"]:
            cells["worst"] = "tt only"
        elif row.get("min") is None and row.get("max") is None:
            values = [value for _, value in found]
            cells["worst"] = f"{number(min(values))} to {with_unit(max(values), unit)}"
        else:
            where, value, side = worst_entry(row, found)
            cells["worst"] = f"{with_unit(value, unit)}, {where}" + (f" ({side})" if side else "")

        sources = {}
        for where, _ in found:
            sources.setdefault(bench_source(run, bench, row["figure"], where), []).append(where)
        if len(sources) == 1:
            cells["source"] = next(iter(sources))
        else:
            cells["source"] = ", ".join(f"{source} ({', '.join(wheres)})" for source, wheres in sources.items())
        cells["corners"] = run_at(row, found)
        result.append(cells)
    return result


def model_parameters(run, configuration, entries):
    """Corners of the model's rows and (name, unit, {corner: value}) of its parameters."""
    wheres = []
    for row in configuration["rows"]:
        if row["figure"].startswith("model."):
            wheres += [where for where, _ in entries[row["name"]] if where not in wheres]
    table = {}
    for where in wheres:
        path = pathlib.Path(run) / "spec" / "model" / run_folder(where) / "model_parameters.csv"
        for name, value, unit in read_model_parameters(path):
            if name in table and table[name][0] != unit:
                raise MeasurementError(f"{path}: {name} in {unit}, but in {table[name][0]} at another corner")
            table.setdefault(name, (unit, {}))[1][where] = value
    return wheres, [(name, unit, values) for name, (unit, values) in table.items()]


def tail_impedance(run, corners):
    """(corner, ohm at 12 GHz, ohm at 24 GHz) from the sp bench's log at each corner."""
    result = []
    for corner in corners:
        log = pathlib.Path(run) / "spec" / "sp" / run_folder(corner) / "run.log"
        try:
            lines = log.read_text(errors="replace").splitlines()
        except FileNotFoundError:
            raise MeasurementError(f"{log}: no such file") from None
        except OSError as error:
            raise MeasurementError(f"{log}: cannot be read ({error})") from None

        printed = {}
        for line in lines:
            match = TAIL_LINE.match(line.strip())
            if not match:
                continue
            if match.group(1) in printed:
                raise MeasurementError(f"{log}: z_tail_{match.group(1)}_ohm printed twice")
            printed[match.group(1)] = match.group(2)

        values = []
        for band_edge in ("12", "24"):
            name = f"z_tail_{band_edge}_ohm"
            if band_edge not in printed:
                raise MeasurementError(f"{log}: no line '{name} = value'")
            try:
                value = float(printed[band_edge])
            except ValueError:
                raise MeasurementError(f"{log}: {name} is not numeric") from None
            if not math.isfinite(value) or value <= 0:
                raise MeasurementError(f"{log}: {name} is not a positive finite value")
            values.append(value)
        result.append((corner, *values))
    return result


#---- markdown -----------------------------------------------------------------
def cell(text):
    return str(text).replace("|", "\\|")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return lines


def conditions_table(corners):
    """Operating conditions of a configuration's corners, with the note on typical models."""
    params = []
    for corner in corners:
        params += [key for key in corner.get("params", {}) if key not in params]
    lines = markdown_table(
        ["Corner", "Process", "vdd", *params, "Temperature", "Resistors", "Capacitors", "HBT"],
        [[corner["name"], corner.get("process", ""), f"{corner['vdd']:g}",
          *[f"{corner.get('params', {}).get(key, '')}" for key in params],
          f"{corner['temp']:g}",
          *[corner.get(kind, "typical") for kind in ("res", "cap", "hbt")]] for corner in corners])
    if any(kind not in corner for corner in corners for kind in ("res", "cap", "hbt")):
        lines += ["",
                  "A corner that names no resistor, capacitor or HBT corner uses the kit's "
                  "typical models of them."]
    return lines


def characteristics_table(rows):
    return markdown_table(
        ["Row", "Parameter", "Limit", "tt", "Worst, at", "Source", "Run at", "Status"],
        [[f"`{row['name']}`", row["about"], row["limit"], row["typical"], row["worst"],
          row["source"], row["corners"], row["status"]] for row in rows])


def modes_table(rows, pairs):
    """Rows of both gain modes side by side, from the cells of characteristics().

    A pair is given where the configuration has its high-gain row, and its
    low-gain row must then be there too.
    """
    cells = {row["name"]: row for row in rows}
    pairs = [pair for pair in pairs if pair[1] in cells]
    missing = [low for _, _, low in pairs if low not in cells]
    if missing:
        raise MeasurementError(f"the configuration has no low-gain rows {', '.join(missing)}")
    return markdown_table(
        ["Parameter", "High gain, limit", "High gain, tt", "High gain, worst, at",
         "Low gain, limit", "Low gain, tt", "Low gain, worst, at"],
        [[parameter, *[cells[name][key] for name in (high, low) for key in ("limit", "typical", "worst")]]
         for parameter, high, low in pairs])


def plot_lines(plots):
    lines = []
    for name, title, sentence in plots:
        lines += [sentence, "", f"![{title}]({name})", ""]
    return lines


def missing_plots(out_folder, plots):
    missing = [name for name, _, _ in plots if not (pathlib.Path(out_folder) / name).is_file()]
    if missing:
        raise MeasurementError(
            f"{out_folder}: plots {', '.join(missing)} are missing; run measure.plots first")


def differential_section(section, differential, corners, out_folder):
    """Lines of the differential version's section and the verdict of its run."""
    run = pathlib.Path(differential["run"])
    if not run.is_dir():
        raise MeasurementError(f"{run}: no such run folder")

    configuration = differential["configuration"]
    entries = read_entries(run / "spec" / "values.csv", configuration)
    verdict = read_verdict(run / "report.json")
    rows = characteristics(run, configuration, entries)
    diagram = differential_block_diagram(differential["netlist"])
    tail = tail_impedance(run, [corner["name"] for corner in configuration["corners"]])
    missing_plots(out_folder, DIFF_PLOTS + DIFF_MODE_PLOTS)

    lines = [f"## {section} Differential version",
             "",
             "bigbandlna_diff is the differential version of the amplifier, for a mixer with a "
             "differential input. It keeps the input stage, bias, booster, power switch, level "
             "shifters and booster timer of bigbandlna, and an active balun replaces the output "
             "stage. The balun's p side, the cascode Q3p and Q4p, is driven from the input stage. "
             "The n side, the cascode Q3n and Q4n, has its bases at AC ground. The emitters of both "
             "sides are joined through L_E2p and L_E2n at a tail node, which returns to vss through "
             "L_T, so the signal current of the p side drives the emitter of the n side and leaves "
             "its collector in antiphase. The outputs rfoutp and rfoutn each drive 50 ohm in "
             "parallel with 50 fF, a differential load of 100 ohm. The pair has a reference leg of "
             "its own (bias_pair), fed from the current generator of the shared bias, so no pin is "
             "added. Its booster (booster_pair) shorts the pair's noise filter during the boost "
             "pulse, as the shared booster does for the input stage.",
             ""]
    if configuration["corners"] == corners:
        lines += ["The differential version is specified at the corners of section 4."]
    else:
        lines += ["The differential version is specified at the corners of the next table.", ""]
        lines += conditions_table(configuration["corners"])

    lines += ["",
              f"### {section}.1 Block diagram",
              "",
              "The diagram shows the blocks of the differential top-level netlist in the same way "
              "as section 2.",
              "",
              "```",
              diagram,
              "```",
              "",
              f"### {section}.2 Pins",
              "",
              "The pins of the differential version are listed in the next table.",
              ""]
    lines += markdown_table(["Pin", "Direction", "Domain", "Function"], DIFF_PINS)

    lines += ["",
              f"### {section}.3 Electrical characteristics",
              "",
              "Every row of the differential version's specification is given in the next table, "
              "with the columns of section 5.",
              ""]
    lines += characteristics_table(rows)

    lines += ["",
              f"### {section}.4 Tail impedance",
              "",
              "The impedance of the tail node, its voltage over the summed current of L_E2p and "
              "L_E2n, is given in the next table at both band edges. The sp bench prints it at "
              "every corner. The higher it is against the emitter impedance of the n side, the "
              "closer the two sides' signal currents are to equal and opposite.",
              ""]
    lines += markdown_table(["Corner", "12 GHz, ohm", "24 GHz, ohm"],
                            [[corner, number(low), number(high)] for corner, low, high in tail])

    lines += ["",
              f"### {section}.5 Low-gain mode",
              "",
              "The differential version shares the input stage, and with it the steering cascode and the "
              "gain_switch block, so gain_lo works as in section 7. The next table gives the rows that "
              "the specification sets in both modes, side by side.",
              ""]
    lines += modes_table(rows, DIFF_MODE_PAIRS)
    lines += ["", f"### {section}.6 Plots", ""]
    lines += plot_lines(DIFF_PLOTS + DIFF_MODE_PLOTS)
    return lines, verdict


def datasheet(run, run_text, configuration, netlist, out_folder, differential=None):
    """The datasheet's text; differential holds run, run_text, configuration and netlist."""
    run = pathlib.Path(run)
    if not run.is_dir():
        raise MeasurementError(f"{run}: no such run folder")

    verdict = read_verdict(run / "report.json")
    entries = read_entries(run / "spec" / "values.csv", configuration)
    rows = characteristics(run, configuration, entries)
    wheres, parameters = model_parameters(run, configuration, entries)
    diagram = block_diagram(netlist)
    wake_limit = find_row(configuration, "wake_up")["max"]
    missing_plots(out_folder, PLOTS + MODE_PLOTS)

    lines = ["*Generated by measure/datasheet.py from a sign-off run. Not edited by hand.*",
             "",
             "# bigbandlna",
             "",
             "12 to 24 GHz low-noise amplifier on IHP SG13G2",
             "",
             "## 1 Description",
             "",
             "bigbandlna is a low-noise amplifier for the receive path of a time-division "
             "radio. Two cascode stages of npn13G2 HBTs, each with shunt resistive feedback "
             "and an inductive emitter coil, amplify the 50 ohm antenna signal into a mixer "
             "input. The stages are stagger-tuned. The input stage peaks near the top of the "
             "band and the output stage near the bottom, so their gains add to a flat "
             "response. Between receive slots en is low and the amplifier is powered down. "
             f"After en rises the gain settles within {wake_limit:g} ns, helped by a booster "
             "that shorts the bias noise filters and precharges the cascode bases. The "
             "boost interval is timed by a small SystemVerilog counter on the vddl domain.",
             "",
             "## 2 Block diagram",
             "",
             "The diagram shows the blocks of the top-level netlist, with the control path "
             "above the signal path. Every coil is a lumped model outside the core.",
             "",
             "```",
             diagram,
             "```",
             "",
             "## 3 Pins",
             "",
             "The pins of the amplifier are listed in the next table.",
             ""]
    lines += markdown_table(["Pin", "Direction", "Domain", "Function"], PINS)

    lines += ["",
              "## 4 Operating conditions",
              "",
              "The amplifier is specified at the corners of the next table. Supplies are in "
              "volts and temperatures in degrees Celsius.",
              ""]
    lines += conditions_table(configuration["corners"])

    lines += ["",
              "## 5 Electrical characteristics",
              "",
              "Every row of the specification is given in the next table, with its value at tt "
              "and its worst value over the corners it was run at. A row with both limits is "
              "worst nearest either of them, which is named. The source is the netlist or view "
              "that gave the figure, read from the run's own cells. Stretch rows are printed "
              "and gate nothing.",
              ""]
    lines += characteristics_table(rows)

    lines += ["", "## 6 Model parameters by corner", ""]
    if wheres:
        lines += ["The behavioural model's parameters at each corner of its run are given in the next table.",
                  ""]
        lines += markdown_table(
            ["Parameter", "Unit", *wheres],
            [[name, unit, *[number(values[where]) if where in values else "not given" for where in wheres]]
             for name, unit, values in parameters])
    else:
        lines += ["The behavioural model was not measured in this run, so it has no parameters here."]

    lines += ["",
              "## 7 Low-gain mode",
              "",
              "gain_lo high selects the low-gain mode, for a receive path near a strong transmitter or "
              "on a short link. A steering cascode of six npn13G2 (Q2s) shares the input stage's node m1 "
              "with the cascode Q2 and returns its part of the signal current to the stage's decoupled "
              "supply, so the input match, the stage currents and the bias stay as in high gain. In low "
              "gain the gain_switch block drives the steering bases from a copy of the cascode-base "
              "generator into a replica diode, a few mV over Q2's base, and in high gain it holds them "
              "at half, where the steering devices are off. gain_lo may change while the amplifier "
              "receives.",
              "",
              "The next table gives the rows that the specification sets in both modes, side by side. The "
              "gain step, the mode change, the low-gain two-tone IIP3 and the reverse base-emitter voltage "
              "are rows of section 5 alone.",
              ""]
    lines += modes_table(rows, MODE_PAIRS)
    lines += [""]
    lines += plot_lines(MODE_PLOTS)

    lines += ["## 8 Plots", ""]
    lines += plot_lines(PLOTS)

    if differential is None:
        lines += [f"Figures are from the run `{run_text}`, whose sign-off verdict was {verdict}."]
        return "\n".join(lines) + "\n"

    section_lines, diff_verdict = differential_section(9, differential, configuration["corners"], out_folder)
    lines += section_lines
    lines += [f"Figures are from the run `{run_text}`, whose sign-off verdict was {verdict}, and those "
              f"of the differential version from the run `{differential['run_text']}`, whose sign-off "
              f"verdict was {diff_verdict}."]
    return "\n".join(lines) + "\n"


#---- command line -------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", help="folder of a signoff run, holding spec/values.csv")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--out", default="doc/datasheet.md", help="datasheet to write")
    parser.add_argument("--config", default=CONFIG, help="configuration of the run")
    parser.add_argument("--netlist", default=NETLIST, help="top-level netlist")
    parser.add_argument("--diff-run", help="folder of the differential version's signoff run")
    parser.add_argument("--diff-run-text", help="the run that made the differential figures")
    parser.add_argument("--diff-config", help=f"configuration of the differential run ({DIFF_CONFIG})")
    parser.add_argument("--diff-netlist", help=f"differential top-level netlist ({DIFF_NETLIST})")
    arguments = parser.parse_args(argv)

    if arguments.diff_run is None:
        given = [option for option, value in (("--diff-run-text", arguments.diff_run_text),
                                              ("--diff-config", arguments.diff_config),
                                              ("--diff-netlist", arguments.diff_netlist)) if value is not None]
        if given:
            parser.error(f"{', '.join(given)} need --diff-run")
    elif arguments.diff_run_text is None:
        parser.error("--diff-run needs --diff-run-text")

    out = pathlib.Path(arguments.out)
    try:
        configuration = read_configuration(arguments.config)
        differential = None
        if arguments.diff_run is not None:
            differential = {"run":           arguments.diff_run,
                            "run_text":      arguments.diff_run_text,
                            "configuration": read_configuration(arguments.diff_config or DIFF_CONFIG),
                            "netlist":       arguments.diff_netlist or DIFF_NETLIST}
        text = datasheet(arguments.run_folder, arguments.run, configuration, arguments.netlist, out.parent,
                         differential)
    except MeasurementError as error:
        print(f"measure.datasheet: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
