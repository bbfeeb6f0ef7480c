# =============================================================================
# test_merge_fingers.py  Parallel MOS fingers merged into one device
# =============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import NetlistError, merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def fields(line):
    return dict(item.split("=", 1) for item in line.split() if "=" in item)


def test_swapped_fingers_become_one_device():
    merged = devices(merge(CASE.read_text().splitlines()))
    assert "X1" not in merged
    header = fields(merged["X0"])
    assert merged["X0"].split()[1:4] == ["vdda", "gate", "vdd"]
    assert float(header["w"]) == pytest.approx(50e-6)
    assert header["ng"] == "2"
    # X1's drain is vdd, so its as and ps count on X0's drain side
    assert float(header["ad"]) == pytest.approx(4.75e-12 + 2e-12)
    assert float(header["as"]) == pytest.approx(1e-12 + 4.75e-12)
    assert float(header["pd"]) == pytest.approx(25.38e-6 + 6e-6)
    assert float(header["ps"]) == pytest.approx(5e-6 + 25.38e-6)


def test_other_gate_and_length_stay_apart():
    merged = devices(merge(CASE.read_text().splitlines()))
    assert fields(merged["X2"])["ng"] == "1"
    assert fields(merged["X3"])["ng"] == "1"


def test_other_lines_copied():
    lines = CASE.read_text().splitlines()
    merged = merge(lines)
    for name in ("X4", "XN0", "C0", ".subckt", ".ends"):
        original = [line for line in lines if line.startswith(name)]
        assert original and original[0] in merged


def test_missing_size_refused():
    with pytest.raises(NetlistError, match="no ad"):
        merge(["X0 d g s b sg13_hv_pmos w=1u l=1u pd=1u as=1p ps=1u"])


def test_unparsed_number_refused():
    with pytest.raises(NetlistError, match="not a number"):
        merge(["X0 d g s b sg13_hv_pmos ad=1q pd=1u as=1p ps=1u w=1u l=1u"])


def test_file_without_subcircuit_refused(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no .subckt" in done.stderr
