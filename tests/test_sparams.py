# ==============================================================================
# test_sparams.py  K, B1, band and balun figures from S-parameter files
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasurementError
from measure.common import in_band
from measure.sparams import balun_figures, figures, read_touchstone, rollett_k, stability_b1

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


#---- balun three-port ---------------------------------------------------------
NAMES = [f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]


def wrdata_lines(frequency, s):
    """wrdata layout of the balun bench: frequency, then re and im of S_1_1 .. S_3_3."""
    s = np.broadcast_to(s, (len(frequency), 3, 3))
    lines = [" frequency       " + " ".join(f"{name:<15} {name:<15}" for name in NAMES)]
    for f, m in zip(frequency, s):
        lines.append(f" {f:.8e} " + " ".join(f"{v.real: .8e} {v.imag: .8e}" for v in m.flat))
    return lines


def write_three_port(path, frequency, s):
    path.write_text("\n".join(wrdata_lines(frequency, s)) + "\n")
    return path


def run_three_port(raw, touchstone):
    return subprocess.run([sys.executable, "-m", "measure.sparams", "--three-port", str(raw),
                           "--touchstone", str(touchstone)],
                          cwd=ROOT, capture_output=True, text=True)


def outputs_swapped(s):
    """rfoutp and rfoutn exchanged in the file."""
    order = [0, 2, 1]
    return np.asarray(s)[..., order, :][..., :, order]


def balun(gain, amplitude_db=0.0, phase_deg=0.0):
    """Matched balun, rfoutn amplitude_db below rfoutp and phase_deg off antiphase."""
    s = np.zeros((3, 3), dtype=complex)
    s[1, 0] = gain / np.sqrt(2) * np.exp(-0.7j)
    s[2, 0] = -s[1, 0] * 10 ** (-amplitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    s[0, 0], s[1, 1], s[2, 2] = 0.05, 0.08j, -0.1
    s[0, 1], s[0, 2], s[1, 2], s[2, 1] = 0.01, -0.012, 0.02, 0.03
    return s


def ds21_db(gain, amplitude_db, phase_deg):
    """|S_ds21| of balun() by hand: |S21 - S31| / sqrt(2) = g/2 |1 + r exp(j phase)|."""
    ratio = 10 ** (-amplitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    return db(gain / 2 * abs(1 + ratio))


def mixed_two_port(s):
    """Input and differential output from the textbook mixed-mode formulas."""
    s = np.asarray(s)
    m = np.empty(s.shape[:-2] + (2, 2), dtype=complex)
    m[..., 0, 0] = s[..., 0, 0]
    m[..., 0, 1] = (s[..., 0, 1] - s[..., 0, 2]) / np.sqrt(2)
    m[..., 1, 0] = (s[..., 1, 0] - s[..., 2, 0]) / np.sqrt(2)
    m[..., 1, 1] = (s[..., 1, 1] - s[..., 1, 2] - s[..., 2, 1] + s[..., 2, 2]) / 2
    return m


def side(s, output):
    ports = [0, output]
    return np.asarray(s)[..., ports, :][..., :, ports]


#---- balun figures ------------------------------------------------------------
@pytest.mark.parametrize("order", ["p_first", "n_first"])
def test_balun_imbalance_and_gain(tmp_path, order):
    # 12 dB balun, rfoutn 0.6 dB low and 4 deg off
    s = balun(4.0, amplitude_db=0.6, phase_deg=4.0)
    if order == "n_first":
        s = outputs_swapped(s)
    values = printed(run_three_port(write_three_port(tmp_path / "balun.txt", SWEEP, s),
                                    tmp_path / "balun.s3p"))

    assert list(values)[:7] == ["s_ds21_min_db", "s_ds21_flatness_db", "amplitude_imbalance_db",
                                "phase_imbalance_deg", "s11_max_db", "s22_max_db", "s33_max_db"]
    # 2 |1 + 0.93325 exp(j 4 deg)| = 2 |1.93098 + 0.06510j| = 3.86416
    assert values["s_ds21_min_db"] == pytest.approx(11.7411, abs=1e-4)
    assert values["s_ds21_min_db"] == pytest.approx(ds21_db(4.0, 0.6, 4.0), abs=1e-4)
    assert values["s_ds21_flatness_db"] == pytest.approx(0, abs=1e-4)
    assert values["amplitude_imbalance_db"] == pytest.approx(0.6, abs=1e-4)
    assert values["phase_imbalance_deg"] == pytest.approx(4.0, abs=1e-4)
    assert values["s11_max_db"] == pytest.approx(db(0.05), abs=1e-4)
    p, n = (db(0.08), db(0.1)) if order == "p_first" else (db(0.1), db(0.08))
    assert values["s22_max_db"] == pytest.approx(p, abs=1e-4)
    assert values["s33_max_db"] == pytest.approx(n, abs=1e-4)


# Mixed-mode two-port of KNOWN["complex_amplifier"] (S11 = 0.3j, S_ds21 = 2j,
# S_sd12 = 0.1, S_dd22 = 0.4) split over unequal outputs. Worked by hand:
#   p side [[0.3j, 0.1/sqrt2], [sqrt2 j, 0.5]]   K = 3.3125  B1 = 0.8375
#   n side [[0.3j, -0.1/sqrt2], [-sqrt2 j, 0.3]] K = 4.1005  B1 = 0.9999
def known_balun():
    s = np.zeros((3, 3), dtype=complex)
    s[0, 0] = 0.3j
    s[1, 0], s[2, 0] = np.sqrt(2) * 1j, -np.sqrt(2) * 1j
    s[0, 1], s[0, 2] = 0.1 / np.sqrt(2), -0.1 / np.sqrt(2)
    s[1, 1], s[2, 2] = 0.5, 0.3
    return s


@pytest.mark.parametrize("order", ["p_first", "n_first"])
def test_balun_known_k_and_b1(tmp_path, order):
    s = known_balun()
    p, n = (3.3125, 0.8375), (4.1005, 0.9999)
    if order == "n_first":
        s, p, n = outputs_swapped(s), n, p
    values = printed(run_three_port(write_three_port(tmp_path / "balun.txt", SWEEP, s),
                                    tmp_path / "balun.s3p"))

    assert list(values)[7:] == ["k_min", "b_min", "k_p_min", "b_p_min", "k_n_min", "b_n_min"]
    assert values["s_ds21_min_db"] == pytest.approx(db(2), abs=1e-4)
    assert values["k_min"] == pytest.approx(1.891, abs=1e-4)
    assert values["b_min"] == pytest.approx(0.9236, abs=1e-4)
    assert values["k_p_min"] == pytest.approx(p[0], abs=1e-4)
    assert values["b_p_min"] == pytest.approx(p[1], abs=1e-4)
    assert values["k_n_min"] == pytest.approx(n[0], abs=1e-4)
    assert values["b_n_min"] == pytest.approx(n[1], abs=1e-4)


def test_balun_common_mode_has_no_differential_gain(tmp_path):
    # both outputs in phase: a sign slip on rfoutn would read 12 dB
    s = balun(4.0)
    s[2, 0] = s[1, 0]
    values = printed(run_three_port(write_three_port(tmp_path / "balun.txt", SWEEP, s),
                                    tmp_path / "balun.s3p"))
    assert values["s_ds21_min_db"] < -100
    assert values["phase_imbalance_deg"] == pytest.approx(180, abs=1e-4)


#---- balun worst point over the sweep -----------------------------------------
@pytest.mark.parametrize("order", ["worst_low", "worst_high"])
def test_balun_worst_point_in_both_orders(tmp_path, order):
    frequency = np.array([0.1, 1, 11.9, 12, 15, 18, 21, 24, 24.1, 60, 100]) * 1e9
    band = slice(3, 8)
    gain_db      = np.array([20, 20, 0, 13, 15, 16, 15.5, 14, 0, 20, 20], dtype=float)
    amplitude_db = np.array([3, 3, 3, 0.2, -0.9, 0.4, 0.1, 0.3, 3, 3, 3])
    phase_deg    = np.array([20, 20, 20, 1, 2, 3, -5, 0.5, 20, 20, 20], dtype=float)
    reflection_db = np.array([
        [-1, -1, -1, -8, -12, -15, -11, -10, -1, -1, -1],
        [-1, -1, -1, -20, -14, -18, -16, -19, -1, -1, -1],
        [-1, -1, -1, -17, -16, -19, -12, -18, -1, -1, -1]], dtype=float)
    isolation = np.linspace(0.02, 0.2, frequency.size)
    if order == "worst_high":
        for array in (gain_db, amplitude_db, phase_deg, *reflection_db):
            array[band] = array[band][::-1].copy()
        isolation = isolation[::-1]

    s = np.array([balun(10 ** (g / 20), a, p) for g, a, p in zip(gain_db, amplitude_db, phase_deg)])
    for port in range(3):
        s[:, port, port] = 10 ** (reflection_db[port] / 20)
    s[:, 0, 1] = isolation
    s[:, 0, 2] = -0.7 * isolation
    values = printed(run_three_port(write_three_port(tmp_path / "sweep.txt", frequency, s),
                                    tmp_path / "sweep.s3p"))

    gain = ds21_db(10 ** (gain_db[band] / 20), amplitude_db[band], phase_deg[band])
    assert values["s_ds21_min_db"] == pytest.approx(gain.min(), abs=1e-4)
    assert values["s_ds21_flatness_db"] == pytest.approx(gain.max() - gain.min(), abs=1e-4)
    assert values["amplitude_imbalance_db"] == pytest.approx(0.9, abs=1e-4)
    assert values["phase_imbalance_deg"] == pytest.approx(5, abs=1e-4)
    assert values["s11_max_db"] == pytest.approx(-8, abs=1e-4)
    assert values["s22_max_db"] == pytest.approx(-14, abs=1e-4)
    assert values["s33_max_db"] == pytest.approx(-12, abs=1e-4)

    # stability over the whole sweep, against the textbook mixed-mode matrix
    for name, two_port in [("", mixed_two_port(s)), ("_p", side(s, 1)), ("_n", side(s, 2))]:
        assert values[f"k{name}_min"] == pytest.approx(rollett_k(two_port).min(), abs=1e-4)
        assert values[f"b{name}_min"] == pytest.approx(stability_b1(two_port).min(), abs=1e-4)


def test_balun_band_edges_interpolated(tmp_path):
    # no point on 12 or 24 GHz: the edges come from the straight line in dB
    frequency = np.array([0.1, 10, 14, 22, 26, 100]) * 1e9
    gain_db = np.array([20, 10, 14, 16, 12, 20], dtype=float)
    s = np.array([balun(10 ** (g / 20)) for g in gain_db])
    values = printed(run_three_port(write_three_port(tmp_path / "edges.txt", frequency, s),
                                    tmp_path / "edges.s3p"))
    assert values["s_ds21_min_db"] == pytest.approx(12, abs=1e-4)
    assert values["s_ds21_flatness_db"] == pytest.approx(4, abs=1e-4)


def test_balun_phase_edge_across_180(tmp_path):
    # 170 deg at 10 GHz and -170 deg at 14 GHz are 20 deg apart, so 12 GHz reads 180
    frequency = np.array([0.1, 10, 14, 22, 26, 100]) * 1e9
    phase_deg = [0, 170, -170, 0, 0, 0]
    s = np.array([balun(4.0, phase_deg=p) for p in phase_deg])
    values = printed(run_three_port(write_three_port(tmp_path / "wrap.txt", frequency, s),
                                    tmp_path / "wrap.s3p"))
    assert values["phase_imbalance_deg"] == pytest.approx(180, abs=1e-4)


#---- balun Touchstone file ----------------------------------------------------
def test_balun_touchstone_in_port_order(tmp_path):
    rng = np.random.default_rng(3)
    s = (rng.normal(size=(SWEEP.size, 3, 3)) + 1j * rng.normal(size=(SWEEP.size, 3, 3))) * 0.4
    touchstone = tmp_path / "random.s3p"
    result = run_three_port(write_three_port(tmp_path / "random.txt", SWEEP, s), touchstone)
    assert result.returncode == 0, result.stderr

    assert "# Hz S RI R 50" in touchstone.read_text().splitlines()
    network = skrf.Network(str(touchstone))
    assert network.nports == 3
    assert np.allclose(network.f, SWEEP)
    assert np.allclose(network.z0, 50)
    assert np.allclose(network.s, s, atol=1e-8)


def balun_vccs_s(frequency):
    """S-matrix of tests/cases/balun_vccs.sp from its admittances."""
    rin, rf, rx, gm1, gm2, rp, rn, cn, y0 = 60, 2e3, 5e3, 40e-3, 35e-3, 100, 80, 30e-15, 1 / 50
    s = np.empty((frequency.size, 3, 3), dtype=complex)
    for i, f in enumerate(frequency):
        y = np.array([[1 / rin + 1 / rf, -1 / rf, 0],
                      [gm1 - 1 / rf, 1 / rp + 1 / rf + 1 / rx, -1 / rx],
                      [-gm2, -1 / rx, 1 / rn + 1 / rx + 2j * np.pi * f * cn]])
        s[i] = (y0 * np.eye(3) - y) @ np.linalg.inv(y0 * np.eye(3) + y)
    return s


def test_balun_ngspice_three_port(tmp_path):
    deck = CASES / "balun_vccs.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    values = printed(run_three_port(tmp_path / "balun.txt", tmp_path / "balun.s3p"))
    network = skrf.Network(str(tmp_path / "balun.s3p"))
    frequency = network.f
    expected = balun_vccs_s(frequency)
    assert np.allclose(network.s, expected, atol=2e-5)
    assert abs(expected[0, 1, 0]) > 20 * abs(expected[0, 0, 1])

    gain = in_band(frequency, db(abs(mixed_two_port(expected)[:, 1, 0])), 12e9, 24e9)
    amplitude = in_band(frequency, db(abs(expected[:, 1, 0] / expected[:, 2, 0])), 12e9, 24e9)
    phase = in_band(frequency, np.degrees(np.angle(-expected[:, 1, 0] / expected[:, 2, 0])),
                    12e9, 24e9)
    assert values["s_ds21_min_db"] == pytest.approx(gain.min(), abs=1e-3)
    assert values["amplitude_imbalance_db"] == pytest.approx(abs(amplitude).max(), abs=1e-3)
    assert values["phase_imbalance_deg"] == pytest.approx(abs(phase).max(), abs=1e-3)
    assert values["k_min"] == pytest.approx(rollett_k(mixed_two_port(expected)).min(), abs=1e-3)
    assert values["b_n_min"] == pytest.approx(stability_b1(side(expected, 2)).min(), abs=1e-3)


#---- balun refused input ------------------------------------------------------
def garbled(edit):
    """A good balun file with one edit applied to its list of lines."""
    lines = wrdata_lines(SWEEP, balun(4.0))
    return "\n".join(edit(lines)) + "\n"


def with_field(row, column, text):
    """Row `row` of the data with field `column` replaced by text."""
    def edit(lines):
        fields = lines[row].split()
        fields[column] = text
        return lines[:row] + [" ".join(fields)] + lines[row + 1:]
    return edit


GARBLED_THREE_PORT = {
    "empty":           "",
    "header_only":     garbled(lambda lines: lines[:1]),
    "no_header":       garbled(lambda lines: lines[1:]),
    "names_reordered": garbled(with_field(0, 1, "S_1_2")),
    "single_names":    garbled(lambda lines: [" frequency " + " ".join(NAMES)] + lines[1:]),
    "two_port":        garbled(lambda lines: [" ".join(lines[0].split()[:9])] + lines[1:]),
    "short_row":       garbled(lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:]),
    "long_row":        garbled(lambda lines: lines[:3] + [lines[3] + " 0.0"] + lines[4:]),
    "letter":          garbled(with_field(3, 7, "x")),
    "not_a_number":    garbled(with_field(3, 7, "nan")),
    "infinite":        garbled(with_field(3, 7, "inf")),
    "falling":         garbled(lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:]),
    "repeated":        garbled(lambda lines: lines[:4] + lines[3:]),
    "to_60_ghz":       garbled(lambda lines: lines[:-1]),
    "from_1_ghz":      garbled(lambda lines: lines[:1] + lines[2:]),
}


@pytest.mark.parametrize("case", GARBLED_THREE_PORT)
def test_balun_garbled_file_refused(tmp_path, case):
    raw = tmp_path / "bad.txt"
    raw.write_text(GARBLED_THREE_PORT[case])
    with pytest.raises(MeasurementError):
        balun_figures(raw, tmp_path / "direct.s3p")

    result = run_three_port(raw, tmp_path / "bad.s3p")
    assert result.returncode == 1
    assert "error" in result.stderr and "bad.txt" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "bad.s3p").exists()


def test_balun_short_sweep_says_so(tmp_path):
    raw = write_three_port(tmp_path / "short.txt", SWEEP[:-1], balun(4.0))
    result = run_three_port(raw, tmp_path / "short.s3p")
    assert result.returncode == 1
    assert "does not cover" in result.stderr
    assert result.stdout == ""


def test_balun_dead_output_refused(tmp_path):
    s = np.array([balun(4.0) for _ in SWEEP])
    s[3, 2, 0] = 0
    result = run_three_port(write_three_port(tmp_path / "dead.txt", SWEEP, s),
                            tmp_path / "dead.s3p")
    assert result.returncode == 1
    assert "no transmission" in result.stderr
    assert result.stdout == ""


def test_balun_missing_file_refused(tmp_path):
    result = run_three_port(tmp_path / "absent.txt", tmp_path / "absent.s3p")
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_balun_touchstone_name_refused(tmp_path):
    raw = write_three_port(tmp_path / "balun.txt", SWEEP, balun(4.0))
    result = run_three_port(raw, tmp_path / "balun.s2p")
    assert result.returncode == 1
    assert ".s3p" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "balun.s2p").exists()


@pytest.mark.parametrize("arguments", [["--three-port", "balun.txt"],
                                       ["--touchstone", "balun.s3p", "amp.s2p"],
                                       ["amp.s2p", "--three-port", "balun.txt",
                                        "--touchstone", "balun.s3p"],
                                       []])
def test_balun_options_refused(arguments):
    result = subprocess.run([sys.executable, "-m", "measure.sparams", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


#---- gain step between the modes -------------------------------------------------
def test_gain_step_at_18_ghz(tmp_path):
    # 16 dB high gain, 5 dB low gain at 18 GHz; the step is read between points
    frequency = np.array([0.1, 12, 17, 19, 24, 100]) * 1e9
    high_db = np.array([10, 15, 16, 16, 14, 0], dtype=float)
    low_db = np.array([0, 4, 4, 6, 3, -10], dtype=float)
    files = []
    for name, gain_db in (("high", high_db), ("low", low_db)):
        s = np.zeros((frequency.size, 2, 2), dtype=complex)
        s[:, 1, 0] = 10 ** (gain_db / 20)
        s[:, 0, 0] = 0.2
        s[:, 0, 1] = 0.01
        files.append(write_s2p(tmp_path / f"{name}.s2p", frequency, s))
    result = subprocess.run([sys.executable, "-m", "measure.sparams", str(files[1]), "--high", str(files[0])],
                            cwd=ROOT, capture_output=True, text=True)
    values = printed(result)
    assert values["gain_step_db"] == pytest.approx(16 - 5, abs=1e-4)
    assert values["s21_min_db"] == pytest.approx(3, abs=1e-4)


def test_balun_gain_step_at_18_ghz(tmp_path):
    frequency = SWEEP
    high = write_three_port(tmp_path / "high.txt", frequency, balun(4.0))
    low = write_three_port(tmp_path / "low.txt", frequency, balun(1.0))
    result = subprocess.run([sys.executable, "-m", "measure.sparams", "--three-port", str(low),
                             "--touchstone", str(tmp_path / "low.s3p"), "--high", str(high),
                             "--high-touchstone", str(tmp_path / "high.s3p")],
                            cwd=ROOT, capture_output=True, text=True)
    values = printed(result)
    assert values["gain_step_db"] == pytest.approx(db(4.0), abs=1e-3)


def test_gain_step_needs_both_balun_files(tmp_path):
    low = write_three_port(tmp_path / "low.txt", SWEEP, balun(1.0))
    result = subprocess.run([sys.executable, "-m", "measure.sparams", "--three-port", str(low),
                             "--touchstone", str(tmp_path / "low.s3p"), "--high", str(low)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
