# ==============================================================================
# test_sparams.py  K, B1 and band figures from Touchstone files
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.sparams import figures, read_touchstone, rollett_k, stability_b1

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# 0.1 to 100 GHz with both band edges on the grid
SWEEP = np.array([0.1e9, 1e9, 12e9, 18e9, 24e9, 60e9, 100e9])


#---- helpers ------------------------------------------------------------------
def matrix(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def swapped(s):
    """Ports exchanged: S11 with S22 and S21 with S12."""
    return np.asarray(s)[..., ::-1, ::-1]


def write_s2p(path, frequency, s, reference=50):
    """Touchstone v1 in ngspice's layout (RI, S11 S21 S12 S22)."""
    s = np.broadcast_to(s, (len(frequency), 2, 2))
    lines = ["!2-port S-parameter file", f"# Hz S RI R {reference}"]
    for f, m in zip(frequency, s):
        values = [m[0, 0], m[1, 0], m[0, 1], m[1, 1]]
        lines.append(f"{f:.6e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "measure.sparams", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def db(magnitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


#---- known two-ports ----------------------------------------------------------
# Each case holds the S-matrix, K, B1 and B1 with the ports swapped. The values
# are worked by hand from K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|).
KNOWN = {
    "matched_attenuator":   (matrix(0, 0.5, 0.5, 0),     2.125,   0.9375, 0.9375),
    "mismatched_input":     (matrix(0.5, 0.5, 0.5, 0),   1.625,   1.1875, 0.6875),
    "complex_amplifier":    (matrix(0.3j, 2j, 0.1, 0.4), 1.891,   0.9236, 1.0636),
    "unilateral":           (matrix(0.2, 4, 0, 0.4),     np.inf,  0.8736, 1.1136),
    "potentially_unstable": (matrix(0.9, 5, 0.1, 0.5),   -0.0575, 1.5575, 0.4375),
}


@pytest.mark.parametrize("case", KNOWN)
def test_known_k_and_b1(case):
    s, k, b1, b1_swapped = KNOWN[case]
    assert rollett_k(s) == pytest.approx(k, abs=1e-12)
    assert rollett_k(swapped(s)) == pytest.approx(k, abs=1e-12)
    assert stability_b1(s) == pytest.approx(b1, abs=1e-12)
    assert stability_b1(swapped(s)) == pytest.approx(b1_swapped, abs=1e-12)


@pytest.mark.parametrize("case", KNOWN)
@pytest.mark.parametrize("ports", ["as_given", "swapped"])
def test_known_k_and_b1_through_file(tmp_path, case, ports):
    s, k, b1, b1_swapped = KNOWN[case]
    if ports == "swapped":
        s, b1 = swapped(s), b1_swapped
    values = printed(run_cli(write_s2p(tmp_path / "known.s2p", SWEEP, s)))
    assert values["k_min"] == pytest.approx(k, abs=1e-4)
    assert values["b_min"] == pytest.approx(b1, abs=1e-4)
    assert values["s21_min_db"] == pytest.approx(db(abs(s[1, 0])), abs=1e-4)


def test_unilateral_with_unstable_output():
    # |S22| > 1 with S12 = 0 is unstable, and K must say so
    assert rollett_k(matrix(0.2, 4, 0, 1.5)) == -np.inf


def test_b1_sum_over_swapped_ports():
    rng = np.random.default_rng(7)
    s = (rng.normal(size=(50, 2, 2)) + 1j * rng.normal(size=(50, 2, 2))) * 0.6
    det = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    total = stability_b1(s) + stability_b1(swapped(s))
    assert np.allclose(total, 2 * (1 - abs(det) ** 2))
    assert np.allclose(rollett_k(s), rollett_k(swapped(s)))


#---- worst point over the sweep -----------------------------------------------
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_k_and_b_minimum_in_both_orders(tmp_path, order):
    # matched attenuator of transmission a: K = (1 + a^4) / (2 a^2), B1 = 1 - a^4
    frequency = np.geomspace(0.1e9, 100e9, 13)
    a = np.linspace(0.5, 0.9, frequency.size)
    if order == "falling":
        a = a[::-1]
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = a
    values = printed(run_cli(write_s2p(tmp_path / "sweep.s2p", frequency, s)))
    assert values["k_min"] == pytest.approx((1 + 0.9 ** 4) / (2 * 0.9 ** 2), abs=1e-4)
    assert values["b_min"] == pytest.approx(1 - 0.9 ** 4, abs=1e-4)


def test_stability_outside_its_band_not_judged(tmp_path):
    frequency = np.array([0.05e9, *SWEEP, 150e9])
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    s[0, 1, 0] = s[0, 0, 1] = s[-1, 1, 0] = s[-1, 0, 1] = 0.95
    values = printed(run_cli(write_s2p(tmp_path / "wide.s2p", frequency, s)))
    assert values["k_min"] == pytest.approx(2.125, abs=1e-4)


#---- band figures -------------------------------------------------------------
@pytest.mark.parametrize("order", ["worst_low", "worst_high"])
def test_band_figures_ignore_points_outside(tmp_path, order):
    frequency = np.array([0.1, 1, 11.9, 12, 15, 18, 21, 24, 24.1, 60, 100]) * 1e9
    s21_db = np.array([20, 20, 0, 13, 15, 16, 15.5, 14, 0, 20, 20], dtype=float)
    s11_db = np.array([-20, -20, -1, -8, -12, -15, -11, -10, -1, -20, -20], dtype=float)
    if order == "worst_high":
        s21_db[3:8] = s21_db[3:8][::-1]
        s11_db[3:8] = s11_db[3:8][::-1]
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (s21_db / 20)
    s[:, 0, 0] = 10 ** (s11_db / 20)
    s[:, 0, 1] = 0.01
    values = printed(run_cli(write_s2p(tmp_path / "band.s2p", frequency, s)))
    assert values["s21_min_db"] == pytest.approx(13, abs=1e-4)
    assert values["s11_max_db"] == pytest.approx(-8, abs=1e-4)
    assert values["flatness_db"] == pytest.approx(3, abs=1e-4)


def test_band_edges_interpolated(tmp_path):
    # no point on 12 or 24 GHz: the edges come from the straight line in dB
    frequency = np.array([0.1, 10, 14, 22, 26, 100]) * 1e9
    s21_db = np.array([20, 10, 14, 16, 12, 20], dtype=float)
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (s21_db / 20)
    s[:, 0, 0] = 0.1
    s[:, 0, 1] = 0.01
    values = printed(run_cli(write_s2p(tmp_path / "edges.s2p", frequency, s)))
    assert values["s21_min_db"] == pytest.approx(12, abs=1e-4)
    assert values["flatness_db"] == pytest.approx(4, abs=1e-4)


#---- ngspice output -----------------------------------------------------------
def stage_s(frequency):
    """S-matrix of tests/cases/sp_feedback_amp.sp from its admittances."""
    rin, rf, gm, rout, cout, y0 = 100, 500, 50e-3, 200, 50e-15, 1 / 50
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for i, f in enumerate(frequency):
        y = np.array([[1 / rin + 1 / rf, -1 / rf],
                      [gm - 1 / rf, 1 / rout + 1 / rf + 2j * np.pi * f * cout]])
        s[i] = (y0 * np.eye(2) - y) @ np.linalg.inv(y0 * np.eye(2) + y)
    return s


def test_ngspice_touchstone_read_in_port_order(tmp_path):
    deck = CASES / "sp_feedback_amp.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    frequency, s = read_touchstone(tmp_path / "amp.s2p")
    expected = stage_s(frequency)
    assert np.allclose(s, expected, atol=2e-5)
    assert abs(s[0, 1, 0]) > 20 * abs(s[0, 0, 1])

    values = printed(run_cli(tmp_path / "amp.s2p"))
    assert values["k_min"] == pytest.approx(rollett_k(expected).min(), abs=1e-3)
    assert values["b_min"] == pytest.approx(stability_b1(expected).min(), abs=1e-3)


#---- refused input ------------------------------------------------------------
HEADER = "# Hz S RI R 50\n"
ROW    = "1.0e9 0 0 0.5 0 0.5 0 0 0\n"

GARBLED = {
    "empty":         "",
    "header_only":   HEADER,
    "text":          "hello world\n1 2 3\n",
    "letter":        HEADER + "1.0e9 0 0 x 0 0.5 0 0 0\n",
    "short_row":     HEADER + "1.0e9 0 0 0.5 0 0.5 0 0\n",
    "not_a_number":  HEADER + "1.0e9 nan 0 0.5 0 0.5 0 0 0\n",
    "reference_75":  "# Hz S RI R 75\n" + ROW,
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_refused(tmp_path, case):
    path = tmp_path / "bad.s2p"
    path.write_text(GARBLED[case])
    with pytest.raises(MeasurementError):
        figures(path)
    result = run_cli(path)
    assert result.returncode != 0
    assert "error" in result.stderr and "bad.s2p" in result.stderr
    assert result.stdout == ""


def test_missing_file_refused(tmp_path):
    result = run_cli(tmp_path / "absent.s2p")
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("span", [(1e9, 100e9), (0.1e9, 50e9), (13e9, 100e9), (0.1e9, 20e9)])
def test_short_sweep_refused(tmp_path, span):
    frequency = np.geomspace(*span, 9)
    path = write_s2p(tmp_path / "short.s2p", frequency, matrix(0, 0.5, 0.5, 0))
    result = run_cli(path)
    assert result.returncode != 0
    assert "does not cover" in result.stderr


def test_falling_frequencies_refused(tmp_path):
    path = write_s2p(tmp_path / "falling.s2p", SWEEP[::-1], matrix(0, 0.5, 0.5, 0))
    result = run_cli(path)
    assert result.returncode != 0
    assert "frequency falls back" in result.stderr
