# ==============================================================================
# test_datasheet.py  Datasheet from a small sign-off run
# ==============================================================================
# The run folder is put together here from the datasheet_* cases, at the made-up
# corners tt and hot, so that each cell of the datasheet is known in advance.

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasurementError
from measure.datasheet import (DIFF_MODE_PLOTS, DIFF_PLOTS, MODE_PLOTS, PLOTS, bench_source, block_diagram, differential_block_diagram,
                               read_model_parameters, worst_entry)

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"

# Run folders of each bench, and whether their cells hold the extracted core.
# nf at hot has the schematic, so the source comes from cells.spice and not
# from values.csv, which says "schematic" everywhere.
FOLDERS = {
    "sp":      {"tt": True, "hot": True, "tt_sample_1": True, "tt_sample_2": True, "tt_sample_3": True},
    "sp_low":  {"tt": True, "hot": True, "tt_sample_1": True, "tt_sample_2": True, "tt_sample_3": True},
    "nf":      {"tt": True, "hot": False, "tt_gain_lo_on_1": True, "hot_gain_lo_on_1": True},
    "wake":    {"tt": True, "hot": True},
    "startup": {"tt_temp_-40": True, "tt_temp_85": True, "hot_temp_-40": True, "hot_temp_85": True},
    "power":   {"tt": True, "tt_gain_lo_on_1": True},
    "model":   {"tt": True, "hot": True},
    "timer":   {"tt": False},
}


#---- helpers ------------------------------------------------------------------
def make_run(folder):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", spec / "table.md")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    for bench, runs in FOLDERS.items():
        for name, extracted in runs.items():
            (spec / bench / name).mkdir(parents=True)
            lines = [f"* The cells of bench {bench}"]
            if bench != "timer":
                lines += ["* core, extracted by Magic" if extracted else "* core", ".subckt core a b", ".ends"]
            (spec / bench / name / "cells.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "datasheet_model_parameters.csv", spec / "model" / "tt" / "model_parameters.csv")
    shutil.copy(CASES / "datasheet_model_parameters_hot.csv", spec / "model" / "hot" / "model_parameters.csv")
    return folder


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    for name, _, _ in PLOTS + MODE_PLOTS:
        (folder / name).write_bytes(b"")
    return folder / "datasheet.md"


def generate(run, out, *options, config=CONFIG):
    return subprocess.run([sys.executable, "-m", "measure.datasheet", str(run), "--run", "make signoff at abc1234",
                           "--out", str(out), "--config", str(config), *options],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def section(text, number):
    body = text.split(f"\n## {number} ")[1]
    return body.split("\n## ")[0]


def table(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = re.split(r"(?<!\\)\|", line.strip()[1:-1])
            rows.append([cell.strip().replace("\\|", "|") for cell in cells])
    header, *body = rows
    return [dict(zip(header, row)) for row in body]


def characteristics(text):
    return {row["Row"].strip("`"): row for row in table(section(text, 5))}


@pytest.fixture
def sheet(run, out):
    done = generate(run, out)
    assert done.returncode == 0, done.stderr
    return out.read_text()


#---- worst value --------------------------------------------------------------
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_lower_limit_is_the_least(reverse):
    entries = [("tt", 15.0), ("hot", 13.5)]
    entries = entries[::-1] if reverse else entries
    assert worst_entry({"min": 12}, entries) == ("hot", 13.5, None)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_an_upper_limit_is_the_greatest(reverse):
    entries = [("tt", -7.5), ("hot", -8.25)]
    entries = entries[::-1] if reverse else entries
    assert worst_entry({"max": -6}, entries) == ("tt", -7.5, None)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("values, worst, side", [
    ([3.1, 3.5, 2.6], ("b", 3.5), "upper limit"),     # 0.1 from 3.6
    ([3.1, 2.5, 3.4], ("b", 2.5), "lower limit"),     # 0.1 from 2.4
    ([3.0, 3.7, 2.5], ("b", 3.7), "upper limit"),     # 0.1 beyond 3.6
    ([3.0, 2.2, 3.5], ("b", 2.2), "lower limit"),     # 0.2 beyond 2.4
])
def test_worst_of_a_range_is_nearest_either_limit(values, worst, side, reverse):
    entries = list(zip("abc", values))
    entries = entries[::-1] if reverse else entries
    assert worst_entry({"min": 2.4, "max": 3.6}, entries) == (*worst, side)


#---- electrical characteristics -----------------------------------------------
def test_every_row_of_the_configuration_in_its_order(sheet):
    rows = list(characteristics(sheet))
    assert rows == ["gain", "input_match", "noise_figure", "wake_up", "startup_stage1", "supply_power",
                    "iip3", "model_agreement", "gain_mismatch", "stability_k", "stability_b",
                    "noise_figure_typical", "timer_bench", "timer_route", "gain_flatness", "gain_low",
                    "input_match_low", "stability_k_low", "stability_b_low", "noise_figure_low",
                    "supply_power_low", "gain_step_mismatch"]


@pytest.mark.parametrize("name, typical, worst", [
    ("gain",            "15 dB",             "13.5 dB, hot"),
    ("input_match",     "-7.5 dB",           "-7.5 dB, tt"),
    ("noise_figure",    "2.5 dB",            "3.25 dB, hot"),
    ("wake_up",         "36.5 ns",           "36.5 ns, tt"),
    ("startup_stage1",  "3.5 mA (temp=85)",  "3.5 mA, tt temp=85 (upper limit)"),
    ("iip3",            "-10 dBm",           "-11 dBm, hot"),
    ("model_agreement", "0.5 dB",            "0.5 dB, tt"),
    ("gain_mismatch",   "13.75 dB (sample 2)", "13.75 dB, tt sample 2"),
    ("stability_k",     "5.5",               "5.5, tt"),
    ("stability_b",     "0.0057",            "0.0057, tt"),
    ("gain_flatness",   "1.9 dB",            "1.9 dB, tt"),
])
def test_typical_and_worst_values(sheet, name, typical, worst):
    row = characteristics(sheet)[name]
    assert (row["tt"], row["Worst, at"]) == (typical, worst)


@pytest.mark.parametrize("name", ["supply_power", "noise_figure_typical", "timer_bench"])
def test_typical_only_rows(sheet, name):
    assert characteristics(sheet)[name]["Worst, at"] == "tt only"
    assert characteristics(sheet)[name]["Run at"] == "tt"


@pytest.mark.parametrize("name, source", [
    ("gain",            "extracted core"),
    ("noise_figure",    "extracted core (tt), schematic (hot)"),
    ("iip3",            "model"),
    ("model_agreement", "model against extracted core"),
    ("timer_bench",     "logic simulation"),
    ("timer_route",     "routed layout"),
])
def test_source_read_from_the_cells(sheet, name, source):
    assert characteristics(sheet)[name]["Source"] == source


def test_model_agreement_against_schematic(run, out):
    for corner in ("tt", "hot"):
        (run / "spec" / "model" / corner / "cells.spice").write_text("* The cells of bench model\n* core\n")
    done = generate(run, out)
    assert done.returncode == 0, done.stderr
    assert characteristics(out.read_text())["model_agreement"]["Source"] == "model against schematic"


@pytest.mark.parametrize("figure, source", [
    ("model.iip3_dbm",          "model"),
    ("model.iip3_gap_db",       "model against extracted core"),
    ("model.two_tone_iip3_dbm", "extracted core"),
])
def test_model_bench_figures_name_their_netlist(run, figure, source):
    assert bench_source(run, "model", figure, "tt") == source


@pytest.mark.parametrize("name, corners", [
    ("gain",           "tt, hot"),
    ("startup_stage1", "tt, hot, each at temp=-40 and temp=85"),
    ("gain_mismatch",  "tt, 3 mismatch samples"),
])
def test_corners_run_at(sheet, name, corners):
    assert characteristics(sheet)[name]["Run at"] == corners


def test_limits_and_descriptions(sheet):
    rows = characteristics(sheet)
    assert rows["gain"]["Limit"] == "at least 12 dB"
    assert rows["input_match"]["Limit"] == "at most -6 dB"
    assert rows["startup_stage1"]["Limit"] == "2.4 to 3.6 mA"
    assert rows["stability_k"]["Limit"] == "at least 1"
    assert rows["gain"]["Parameter"] == "lowest S21 across 12 to 24 GHz, 50 ohm || 50 fF load"
    assert rows["gain_flatness"]["Parameter"] == "highest minus lowest S21 (stretch)"
    assert rows["noise_figure_typical"]["Parameter"].endswith("(stretch)")


def test_status_and_unmeasured_row(sheet):
    rows = characteristics(sheet)
    assert rows["gain"]["Status"] == "met"
    assert rows["gain_flatness"]["Status"] == "missed"
    route = rows["timer_route"]
    assert (route["tt"], route["Worst, at"], route["Run at"], route["Status"]) == \
        ("not measured", "not measured", "none", "not measured")


def test_printed_row_gives_its_spread(sheet):
    row = characteristics(sheet)["gain_step_mismatch"]
    assert (row["Limit"], row["tt"], row["Worst, at"], row["Run at"]) == \
        ("no limit", "8.25 to 9.5 dB", "tt only", "tt, 3 mismatch samples")
    assert row["Status"] == "measured"


#---- low-gain mode ------------------------------------------------------------
def modes(text, body):
    return {row["Parameter"]: row for row in table(body)}


def test_both_modes_side_by_side(sheet):
    rows = modes(sheet, section(sheet, 7))
    assert list(rows) == ["Lowest S21, 12 to 24 GHz", "Highest S11, 12 to 24 GHz",
                          "Lowest Rollett K, 0.1 to 100 GHz", "Lowest B1, 0.1 to 100 GHz",
                          "Highest noise figure, 12 to 24 GHz", "Supply power"]
    gain = rows["Lowest S21, 12 to 24 GHz"]
    assert (gain["High gain, limit"], gain["Low gain, limit"]) == ("at least 12 dB", "at least 2 dB")
    assert (gain["High gain, tt"], gain["High gain, worst, at"]) == ("15 dB", "13.5 dB, hot")
    assert (gain["Low gain, tt"], gain["Low gain, worst, at"]) == ("5 dB", "3.75 dB, hot")
    noise = rows["Highest noise figure, 12 to 24 GHz"]
    assert (noise["Low gain, tt"], noise["Low gain, worst, at"]) == ("8.5 dB", "9.75 dB, hot gain_lo_on=1")
    for name, _, _ in MODE_PLOTS:
        assert f"]({name})" in section(sheet, 7)


def test_low_gain_row_missing_refused(run, out, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text().replace('name   = "input_match_low"', 'name   = "match_low"'))
    for path in (run / "spec" / "values.csv",):
        path.write_text(path.read_text().replace("input_match_low,", "match_low,"))
    done = generate(run, out, config=config)
    assert done.returncode == 1
    assert "no low-gain rows input_match_low" in done.stderr and not out.exists()


def test_missing_mode_plot_refused(run, out):
    (out.parent / "sparams_modes.png").unlink()
    done = generate(run, out)
    assert done.returncode == 1 and "sparams_modes.png" in done.stderr


def test_differential_modes_side_by_side(diff_sheet):
    rows = modes(diff_sheet, subsection(diff_sheet, "9.5"))
    assert list(rows) == ["Lowest S_ds21, 12 to 24 GHz", "Highest S11, 12 to 24 GHz",
                          "Lowest Rollett K, 0.1 to 100 GHz", "Lowest B1, 0.1 to 100 GHz"]
    gain = rows["Lowest S_ds21, 12 to 24 GHz"]
    assert (gain["Low gain, tt"], gain["Low gain, worst, at"]) == ("3.5 dB", "2.5 dB, hot")


#---- other sections -----------------------------------------------------------
def test_model_parameters_by_corner(sheet):
    rows = table(section(sheet, 6))
    assert [row["Parameter"] for row in rows] == [
        "a1", "a3", "gain_db", "nf_db", "tau_boost_ns", "tau_settle_ns", "iip3_dbm", "wake_ns", "compression_dbm"]
    by_name = {row["Parameter"]: row for row in rows}
    assert (by_name["a1"]["tt"], by_name["a1"]["hot"], by_name["a1"]["Unit"]) == ("11.46", "9.875", "V/V")
    assert (by_name["a3"]["tt"], by_name["a3"]["hot"]) == ("-1523", "-1750")
    assert by_name["nf_db"]["hot"] == "not given"
    assert by_name["compression_dbm"]["tt"] == "not given"


def test_operating_conditions(sheet):
    rows = {row["Corner"]: row for row in table(section(sheet, 4))}
    assert rows["hot"] == {"Corner": "hot", "Process": "ss", "vdd": "2.375", "vddl": "1.08",
                           "Temperature": "85", "Resistors": "wcs", "Capacitors": "wcs", "HBT": "wcs"}
    assert rows["tt"]["Resistors"] == "typical" and rows["tt"]["Temperature"] == "27"


def test_pins_block_diagram_plots_and_run(sheet):
    assert sheet.splitlines()[0].startswith("*Generated by measure/datasheet.py")
    pins = [row["Pin"] for row in table(section(sheet, 3))]
    assert pins == ["rfin", "rfout", "vdd", "vddl", "vss", "iref", "en", "boost", "gain_lo"]
    function = {row["Pin"]: row["Function"] for row in table(section(sheet, 3))}
    assert "Hold en low until vdd and vddl have settled" in function["en"]
    assert "150 uA rising over 2 ns, with 0.2 pF from iref to vdd" in function["iref"]
    assert "L_E2 190 pH" in section(sheet, 2)
    for name, _, _ in PLOTS:
        assert f"]({name})" in section(sheet, 8)
    assert sheet.rstrip().endswith("`make signoff at abc1234`, whose sign-off verdict was OPEN.")


def test_no_model_run_says_so(run, out):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith(("iip3,", "model_agreement,"))))
    table_md = run / "spec" / "table.md"
    text = table_md.read_text()
    for about in ("IIP3 at 18 GHz on the model", "model gain against the transistors' S21"):
        line = next(line for line in text.splitlines() if line.startswith(f"| {about} |"))
        cells = line.split(" | ")
        text = text.replace(line, " | ".join(cells[:2] + ["", cells[3], "", "", "", "not measured |"]))
    table_md.write_text(text)
    shutil.rmtree(run / "spec" / "model")

    done = generate(run, out)
    assert done.returncode == 0, done.stderr
    sheet = out.read_text()
    assert "not measured in this run" in section(sheet, 6)
    assert characteristics(sheet)["iip3"]["tt"] == "not measured"


#---- netlist ------------------------------------------------------------------
def test_block_diagram_of_the_netlist():
    diagram = block_diagram(ROOT / "circuit" / "bigbandlna.sp")
    assert "L_B 390 pH" in diagram and "L_C2 610 pH" in diagram


def test_netlist_with_another_block_refused(tmp_path):
    text = (ROOT / "circuit" / "bigbandlna.sp").read_text()
    path = tmp_path / "top.sp"
    path.write_text(text.replace(".ends bigbandlna", "Xextra rfin vss balun\n.ends bigbandlna"))
    with pytest.raises(MeasurementError, match="balun"):
        block_diagram(path)


def test_netlist_with_other_pins_refused(tmp_path):
    text = (ROOT / "circuit" / "bigbandlna.sp").read_text()
    path = tmp_path / "top.sp"
    path.write_text(text.replace("en boost gain_lo\n", "boost en gain_lo\n", 1))
    with pytest.raises(MeasurementError, match="ports"):
        block_diagram(path)


#---- refused input ------------------------------------------------------------
def append(path, text):
    path.write_text(path.read_text() + text)


def remove_line(path, start):
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(start)))


BROKEN = {
    "no_values":        (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv"),
    "values_garbled":   (lambda run: (run / "spec" / "values.csv").write_text(
                             "row,where,value,unit,netlist\ngain,tt,fifteen,dB,schematic\n"), "values.csv"),
    "values_short":     (lambda run: (run / "spec" / "values.csv").write_text(
                             "row,where,value,unit,netlist\ngain,tt\n"), "values.csv"),
    "row_absent":       (lambda run: remove_line(run / "spec" / "values.csv", "gain,"), "values.csv"),
    "unknown_row":      (lambda run: append(run / "spec" / "values.csv", "ghost,tt,1.0,dB,schematic\n"),
                         "values.csv"),
    "no_table":         (lambda run: (run / "spec" / "table.md").unlink(), "table.md"),
    "table_header":     (lambda run: (run / "spec" / "table.md").write_text("# nothing\n"), "table.md"),
    "table_short_row":  (lambda run: append(run / "spec" / "table.md", "| a | b |\n"), "table.md"),
    "table_row_less":   (lambda run: remove_line(run / "spec" / "table.md", "| supply power"), "table.md"),
    "table_status":     (lambda run: (run / "spec" / "table.md").write_text(
                             (run / "spec" / "table.md").read_text().replace("| missed on", "| maybe on")),
                         "table.md"),
    "table_unmeasured": (lambda run: (run / "spec" / "table.md").write_text(
                             (run / "spec" / "table.md").read_text().replace(
                                 "| met on the schematic |", "| not measured |", 1)), "table.md"),
    "no_parameters":    (lambda run: (run / "spec" / "model" / "hot" / "model_parameters.csv").unlink(),
                         "model/hot/model_parameters.csv"),
    "parameters_text":  (lambda run: (run / "spec" / "model" / "tt" / "model_parameters.csv").write_text(
                             "name,value,unit\na1,large,V/V\n"), "model/tt/model_parameters.csv"),
    "parameters_head":  (lambda run: (run / "spec" / "model" / "tt" / "model_parameters.csv").write_text(
                             "a1,11.46,V/V\n"), "model/tt/model_parameters.csv"),
    "no_cells":         (lambda run: (run / "spec" / "nf" / "hot" / "cells.spice").unlink(),
                         "nf/hot/cells.spice"),
    "no_report":        (lambda run: (run / "report.json").unlink(), "report.json"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_run_refused(run, out, case):
    damage, named = BROKEN[case]
    damage(run)
    done = generate(run, out)
    assert done.returncode == 1, done.stdout
    assert "measure.datasheet: error:" in done.stderr and named in done.stderr
    assert not out.exists()


def test_missing_run_folder_refused(tmp_path, out):
    done = generate(tmp_path / "absent", out)
    assert done.returncode == 1
    assert "absent: no such run folder" in done.stderr


def test_missing_plot_refused(run, out):
    (out.parent / "wake.png").unlink()
    done = generate(run, out)
    assert done.returncode == 1
    assert "wake.png" in done.stderr and not out.exists()


def test_run_text_required(run, out):
    done = subprocess.run([sys.executable, "-m", "measure.datasheet", str(run), "--out", str(out),
                           "--config", str(CONFIG)], capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert done.returncode == 2 and "--run" in done.stderr


def test_model_parameters_in_file_order():
    names = [name for name, _, _ in read_model_parameters(CASES / "datasheet_model_parameters_hot.csv")]
    assert names == ["a1", "gain_db", "a3", "iip3_dbm", "compression_dbm"]


#---- differential version -----------------------------------------------------
DIFF_CONFIG = CASES / "datasheet_diff_config.toml"

# nf at hot holds the extracted core, so the source column must come from
# cells.spice even though values.csv says "schematic" on every line.
DIFF_FOLDERS = {
    "sp":      {"tt": False, "hot": False, "tt_sample_1": False, "tt_sample_2": False, "tt_sample_3": False},
    "sp_low":  {"tt": False, "hot": False},
    "nf":      {"tt": False, "hot": True},
    "startup": {"tt_temp_-40": False, "tt_temp_85": False, "hot_temp_-40": False, "hot_temp_85": False},
    "power":   {"tt": False},
    "wake":    {"tt": False, "hot": False},
}

TAIL_LOGS = {"tt": ("422.233", "92.2923"), "hot": ("551.7", "8.25748e+01")}


def make_diff_run(folder):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_diff_values.csv", spec / "values.csv")
    shutil.copy(CASES / "datasheet_diff_table.md", spec / "table.md")
    (folder / "report.json").write_text(json.dumps({"verdict": "FAIL"}))
    for bench, runs in DIFF_FOLDERS.items():
        for name, extracted in runs.items():
            (spec / bench / name).mkdir(parents=True)
            lines = [f"* The cells of bench {bench}", "* core, extracted by Magic" if extracted else "* core_diff",
                     ".subckt core_diff a b", ".ends"]
            (spec / bench / name / "cells.spice").write_text("\n".join(lines) + "\n")
    for corner, (low, high) in TAIL_LOGS.items():
        (spec / "sp" / corner / "run.log").write_text(
            "No. of Data Rows : 1201\nNo. of Data Rows : 13\n"
            f"z_tail_12_ohm = {low}\nz_tail_24_ohm = {high}\n")
    return folder


@pytest.fixture
def diff_run(tmp_path):
    return make_diff_run(tmp_path / "diff_run")


@pytest.fixture
def diff_out(out):
    for name, _, _ in DIFF_PLOTS + DIFF_MODE_PLOTS:
        (out.parent / name).write_bytes(b"")
    return out


def generate_both(run, diff_run, out, *options, config=DIFF_CONFIG):
    return generate(run, out, "--diff-run", str(diff_run), "--diff-config", str(config),
                    "--diff-run-text", "make signoff at def5678", *options)


def subsection(text, number):
    body = text.split(f"\n### {number} ")[1]
    return body.split("\n### ")[0].split("\n## ")[0]


def diff_characteristics(text):
    return {row["Row"].strip("`"): row for row in table(subsection(text, "9.3"))}


@pytest.fixture
def diff_sheet(run, diff_run, diff_out):
    done = generate_both(run, diff_run, diff_out)
    assert done.returncode == 0, done.stderr
    return diff_out.read_text()


def test_differential_rows_in_configuration_order(diff_sheet):
    assert list(diff_characteristics(diff_sheet)) == [
        "gain", "gain_mismatch", "amplitude_imbalance", "phase_imbalance", "input_match", "stability_k",
        "stability_b", "noise_figure", "startup_stage2p", "supply_power", "wake_up", "wake_settled",
        "gain_low", "input_match_low", "stability_k_low", "stability_b_low"]


# tt is the better of the two in gain, phase imbalance, K and wake-up, and the
# worse in amplitude imbalance, input match and B1.
@pytest.mark.parametrize("name, typical, worst", [
    ("gain",                "14.5 dB",            "13.25 dB, hot"),
    ("gain_mismatch",       "13.5 dB (sample 2)", "tt only"),
    ("amplitude_imbalance", "0.75 dB",            "0.75 dB, tt"),
    ("phase_imbalance",     "4.5 deg",            "6.25 deg, hot"),
    ("input_match",         "-9.5 dB",            "-9.5 dB, tt"),
    ("stability_k",         "3.25",               "2.5, hot"),
    ("stability_b",         "0.004",              "0.004, tt"),
    ("startup_stage2p",     "4 mA (temp=85)",     "5.25 mA, hot temp=-40 (upper limit)"),
    ("supply_power",        "22.5 mW",            "tt only"),
    ("wake_up",             "40.5 ns",            "47.25 ns, hot"),
    ("wake_settled",        "not measured",       "not measured"),
])
def test_differential_typical_and_worst_values(diff_sheet, name, typical, worst):
    row = diff_characteristics(diff_sheet)[name]
    assert (row["tt"], row["Worst, at"]) == (typical, worst)


def test_differential_worst_picked_in_either_order(run, diff_run, diff_out):
    values = diff_run / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header, *lines[::-1]]) + "\n")
    done = generate_both(run, diff_run, diff_out)
    assert done.returncode == 0, done.stderr
    rows = diff_characteristics(diff_out.read_text())
    assert rows["gain"]["Worst, at"] == "13.25 dB, hot"
    assert rows["amplitude_imbalance"]["Worst, at"] == "0.75 dB, tt"
    assert rows["startup_stage2p"]["Worst, at"] == "5.25 mA, hot temp=-40 (upper limit)"


@pytest.mark.parametrize("name, source", [
    ("gain",         "schematic"),
    ("noise_figure", "schematic (tt), extracted core (hot)"),
    ("wake_up",      "schematic"),
    ("wake_settled", "transistors"),
])
def test_differential_source_read_from_the_cells(diff_sheet, name, source):
    assert diff_characteristics(diff_sheet)[name]["Source"] == source


def test_differential_columns_and_status(diff_sheet):
    rows = diff_characteristics(diff_sheet)
    assert rows["startup_stage2p"]["Limit"] == "3.6 to 5.4 mA"
    assert rows["startup_stage2p"]["Run at"] == "tt, hot, each at temp=-40 and temp=85"
    assert rows["gain_mismatch"]["Run at"] == "tt, 3 mismatch samples"
    assert rows["gain"]["Parameter"] == "lowest S_ds21 across 12 to 24 GHz, each output 50 ohm || 50 fF"
    assert rows["wake_settled"]["Status"] == "not measured"
    assert rows["gain"]["Status"] == "met"


def test_tail_impedance_by_corner(diff_sheet):
    rows = table(subsection(diff_sheet, "9.4"))
    assert rows == [{"Corner": "tt", "12 GHz, ohm": "422.2", "24 GHz, ohm": "92.29"},
                    {"Corner": "hot", "12 GHz, ohm": "551.7", "24 GHz, ohm": "82.57"}]


TAIL_BROKEN = {
    "no_line":     (lambda log: log.write_text("z_tail_12_ohm = 400\n"), "z_tail_24_ohm"),
    "empty_value": (lambda log: log.write_text("z_tail_12_ohm = 400\nz_tail_24_ohm = \n"), "z_tail_24_ohm"),
    "text":        (lambda log: log.write_text("z_tail_12_ohm = high\nz_tail_24_ohm = 90\n"), "z_tail_12_ohm"),
    "twice":       (lambda log: append(log, "z_tail_12_ohm = 410\n"), "z_tail_12_ohm"),
    "no_log":      (lambda log: log.unlink(), "no such file"),
}


@pytest.mark.parametrize("case", TAIL_BROKEN)
def test_log_without_tail_impedance_refused(run, diff_run, diff_out, case):
    damage, named = TAIL_BROKEN[case]
    damage(diff_run / "spec" / "sp" / "hot" / "run.log")
    done = generate_both(run, diff_run, diff_out)
    assert done.returncode == 1, done.stdout
    assert "sp/hot/run.log" in done.stderr and named in done.stderr
    assert not diff_out.exists()


def test_differential_section_layout(diff_sheet):
    body = section(diff_sheet, 9)
    assert body.startswith("Differential version\n")
    assert "rfoutp and rfoutn each drive 50 ohm in parallel with 50 fF" in body
    assert "specified at the corners of section 4" in body
    assert [row["Pin"] for row in table(subsection(diff_sheet, "9.2"))] == [
        "rfin", "rfoutp", "rfoutn", "vdd", "vddl", "vss", "iref", "en", "boost", "gain_lo"]
    assert "L_T 1.3 nH" in subsection(diff_sheet, "9.1")
    for name, _, _ in DIFF_PLOTS + DIFF_MODE_PLOTS:
        assert f"]({name})" in subsection(diff_sheet, "9.6")
    assert diff_sheet.index("## 7 Low-gain mode") < diff_sheet.index("## 8 Plots") \
        < diff_sheet.index("## 9 Differential version")


def test_closing_line_names_both_runs(diff_sheet):
    assert diff_sheet.rstrip().splitlines()[-1] == (
        "Figures are from the run `make signoff at abc1234`, whose sign-off verdict was OPEN, and those "
        "of the differential version from the run `make signoff at def5678`, whose sign-off verdict was FAIL.")


def test_no_differential_section_without_its_run(sheet):
    assert "\n## 9 " not in sheet and "Differential" not in sheet


def test_other_corners_get_their_own_table(run, diff_run, diff_out, tmp_path):
    config = tmp_path / "diff.toml"
    config.write_text(DIFF_CONFIG.read_text().replace("temp    = 85", "temp    = 125"))
    done = generate_both(run, diff_run, diff_out, config=config)
    assert done.returncode == 0, done.stderr
    body = section(diff_out.read_text(), 9).split("\n### ")[0]
    rows = {row["Corner"]: row for row in table(body)}
    assert rows["hot"]["Temperature"] == "125"


def test_block_diagram_of_the_differential_netlist():
    diagram = differential_block_diagram(ROOT / "circuit" / "bigbandlna_diff.sp")
    for text in ("L_B 360 pH", "L_E1 80 pH", "L_C1 350 pH", "L_E2p 185 pH", "L_C2p 1 nH",
                 "L_E2n 185 pH", "L_C2n 1.1 nH", "L_T 1.3 nH", "booster_pair", "bias_pair"):
        assert text in diagram


def test_differential_netlist_with_another_block_refused(tmp_path):
    text = (ROOT / "circuit" / "bigbandlna_diff.sp").read_text()
    path = tmp_path / "top.sp"
    path.write_text(text.replace(".ends bigbandlna_diff", "Xextra rfoutp rfoutn vss transformer\n"
                                                          ".ends bigbandlna_diff"))
    with pytest.raises(MeasurementError, match="transformer"):
        differential_block_diagram(path)


def test_differential_netlist_with_other_pins_refused(tmp_path):
    text = (ROOT / "circuit" / "bigbandlna_diff.sp").read_text()
    path = tmp_path / "top.sp"
    path.write_text(text.replace("rfin rfoutp rfoutn vdd", "rfin rfoutn rfoutp vdd", 1))
    with pytest.raises(MeasurementError, match="ports"):
        differential_block_diagram(path)


def test_differential_netlist_without_the_tail_coil_refused(tmp_path):
    text = (ROOT / "circuit" / "bigbandlna_diff.sp").read_text()
    path = tmp_path / "top.sp"
    path.write_text(text.replace("XLT ", "* XLT ", 1))
    with pytest.raises(MeasurementError, match="coils"):
        differential_block_diagram(path)


DIFF_MISSING = {
    "folder":     (lambda run: shutil.rmtree(run), "diff_run: no such run folder"),
    "values":     (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv: no such file"),
    "report":     (lambda run: (run / "report.json").unlink(), "report.json"),
    "cells":      (lambda run: (run / "spec" / "nf" / "hot" / "cells.spice").unlink(), "nf/hot/cells.spice"),
    "table_row":  (lambda run: remove_line(run / "spec" / "table.md", "| supply power"), "table.md"),
}


@pytest.mark.parametrize("case", DIFF_MISSING)
def test_broken_differential_run_refused(run, diff_run, diff_out, case):
    damage, named = DIFF_MISSING[case]
    damage(diff_run)
    done = generate_both(run, diff_run, diff_out)
    assert done.returncode == 1, done.stdout
    assert "measure.datasheet: error:" in done.stderr and named in done.stderr
    assert not diff_out.exists()


def test_missing_differential_plot_refused(run, diff_run, diff_out):
    (diff_out.parent / "sparams_diff.png").unlink()
    done = generate_both(run, diff_run, diff_out)
    assert done.returncode == 1
    assert "sparams_diff.png" in done.stderr and not diff_out.exists()


@pytest.mark.parametrize("options, named", [
    (["--diff-run", "somewhere"], "--diff-run-text"),
    (["--diff-run-text", "make signoff at def5678"], "--diff-run"),
    (["--diff-config", str(DIFF_CONFIG)], "--diff-run"),
])
def test_differential_options_go_together(run, out, options, named):
    done = generate(run, out, *options)
    assert done.returncode == 2 and named in done.stderr


BLOCK_CELLS = {
    "extracted":                        ["core", "bias", "booster", "power_switch", "level_shifter", "gain_switch"],
    "extracted blocks, schematic core": ["bias", "booster", "power_switch", "level_shifter", "gain_switch"],
    "extracted core":                   ["core", "bias"],
}


@pytest.mark.parametrize("source", BLOCK_CELLS)
def test_source_names_the_extracted_blocks(tmp_path, source):
    folder = tmp_path / "spec" / "sp" / "tt"
    folder.mkdir(parents=True)
    lines = ["* The cells of bench sp"]
    for cell in BLOCK_CELLS[source]:
        lines += [f"* {cell}, extracted by the project", f".subckt {cell} a b", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    assert bench_source(tmp_path, "sp", "sp.s21_min_db", "tt") == source
