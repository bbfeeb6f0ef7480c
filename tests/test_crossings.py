# ==============================================================================
# test_crossings.py  Table of the rows at the crossings
# ==============================================================================
# The values file in tests/cases/ is written here, with made-up crossings
# "hot" and "cold", so that each cell, limit and miss is known in advance.

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VALUES = ROOT / "tests" / "cases" / "crossings_values.csv"

CONFIG = """
include = "{limits}"
[[spec]]
name    = "gain_flatness"
figure  = "sp.flatness_db"
max     = 1.5
unit    = "dB"
stretch = true

[[spec]]
name    = "gain_cold"
figure  = "sp.s21_min_db"
min     = 12
unit    = "dB"
corners = ["cold"]

[[spec]]
name    = "noise_typical"
figure  = "nf.nf_max_db"
max     = 4
unit    = "dB"
corners = ["tt"]
"""

LIMITS = """
[[spec]]
name   = "gain"
figure = "sp.s21_min_db"
min    = 12
unit   = "dB"

[[spec]]
name   = "startup_stage2"
figure = "startup.istage2_ma"
min    = 3.6
max    = 5.4
unit   = "mA"
"""


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "crossings.toml"
    path.write_text(CONFIG.format(limits=limits))
    return path


def run(values, config, cases="hot,cold"):
    return subprocess.run([sys.executable, "-m", "measure.crossings", str(values),
                           "--config", str(config), "--cases", cases, "--run", "make crossings"],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def cells(text):
    return [line.strip()[2:] for line in text.splitlines() if line.strip().startswith("- ")]


def test_worst_figure_with_its_temperature_and_misses(config):
    done = run(VALUES, config)
    assert done.returncode == 0, done.stderr
    assert cells(done.stdout) == [
        "Limit", "hot", "cold",
        ">= 12 dB", "13.5", "11.9 missed",
        ">= 3.6 and <= 5.4 mA", "5.6 (85 C) missed", "4.1 (-40 C)",
        "<= 1.5 dB", "1.4", "1.7 missed (stretch)",
        ">= 12 dB", "-", "11.9 missed"]
    assert "Missed: gain at cold, startup_stage2 at hot, gain_flatness at cold, gain_cold at cold." in done.stdout
    assert "Left out, being rows of other corners only: noise_typical." in done.stdout
    assert "``make crossings``" in done.stdout


def test_row_of_one_corner_needs_its_figure_there_only(tmp_path, config):
    values = tmp_path / "values.csv"
    lines = VALUES.read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith("gain_cold,cold")) + "\n")
    done = run(values, config)
    assert done.returncode == 1
    assert "gain_cold has no figure at cold" in done.stderr
    values.write_text("\n".join(line for line in lines if not line.startswith("gain_cold,hot")) + "\n")
    done = run(values, config)
    assert done.returncode == 0, done.stderr


def test_case_without_a_figure_fails(config):
    done = run(VALUES, config, cases="hot,cold,warm")
    assert done.returncode == 1
    assert "gain has no figure at warm" in done.stderr


def test_case_not_asked_for_fails(config):
    done = run(VALUES, config, cases="hot")
    assert done.returncode == 1
    assert "cases not asked for: cold" in done.stderr


@pytest.mark.parametrize("line", ["gain,hot,nan,dB,schematic",
                                  "gain,hot,high,dB,schematic",
                                  "gain,hot"])
def test_bad_value_fails(tmp_path, config, line):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + line + "\n")
    done = run(values, config)
    assert done.returncode == 1
    assert "measure.crossings: error" in done.stderr


def test_row_not_in_the_configuration_fails(tmp_path, config):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnokit_row,hot,1,,schematic\n")
    done = run(values, config, cases="hot")
    assert done.returncode == 1
    assert "rows not in" in done.stderr


def test_missing_file_fails(tmp_path, config):
    done = run(tmp_path / "absent.csv", config)
    assert done.returncode == 1
    assert "no such file" in done.stderr
