# ==============================================================================
# test_noise.py  Noise figure from ngspice .noise output
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.noise import figures, noise_figure_db, read_spectrum

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

KT0 = 1.380649e-23 * 290.0


#---- helpers ------------------------------------------------------------------
def run_cli(path, *options):
    return subprocess.run([sys.executable, "-m", "measure.noise", str(path), *options],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def inoise_for(nf_db, rs=50.0):
    """Input-referred noise density that gives nf_db with a source of rs."""
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * 4 * KT0 * rs)


def write_spectrum(path, frequency, inoise, header=None):
    lines = [header] if header else []
    lines += [f" {f:.8e}  {v:.8e} " for f, v in zip(frequency, inoise)]
    path.write_text("\n".join(lines) + "\n")
    return path


def pi_available_gain(shunt_in, series, shunt_out, rs=50.0):
    """Available gain of a resistive pi pad from a source of rs ohm."""
    r_first = rs * shunt_in / (rs + shunt_in)
    v_first = shunt_in / (rs + shunt_in)
    v_open = v_first * shunt_out / (r_first + series + shunt_out)
    r_out = (r_first + series) * shunt_out / (r_first + series + shunt_out)
    return v_open ** 2 * rs / r_out


#---- formula ------------------------------------------------------------------
def test_source_noise_alone_gives_3_db():
    assert noise_figure_db(math.sqrt(4 * KT0 * 50)) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise_figure_db(0.0) == 0.0


def test_source_resistance_scales():
    inoise = math.sqrt(4 * KT0 * 50)
    assert noise_figure_db(inoise, rs=100) == pytest.approx(10 * math.log10(1.5), abs=1e-9)
    assert noise_figure_db(inoise, rs=25) == pytest.approx(10 * math.log10(3), abs=1e-9)


#---- passive two-ports through ngspice ----------------------------------------
# A passive two-port at 290 K has a noise factor of exactly 1 / available gain.
# The pi pad (68, 120 and 390 ohm) is unequal, so its two orientations differ
# by 0.62 dB.
PADS = {
    "noise_pi_forward": (68, 120, 390),
    "noise_pi_reverse": (390, 120, 68),
}


@pytest.mark.parametrize("deck", PADS)
def test_attenuator_noise_figure_equals_loss(tmp_path, deck):
    run = subprocess.run(["ngspice", "-b", str(CASES / f"{deck}.sp")], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    loss_db = -10 * math.log10(pi_available_gain(*PADS[deck]))
    frequency, inoise = read_spectrum(tmp_path / "inoise.dat")
    assert frequency[0] == pytest.approx(10e9) and frequency.size == 9
    assert np.allclose(noise_figure_db(inoise), loss_db, atol=0.05)

    values = printed(run_cli(tmp_path / "inoise.dat"))
    assert values["nf_max_db"] == pytest.approx(loss_db, abs=0.05)
    assert values["nf_min_db"] == pytest.approx(loss_db, abs=0.05)


def test_pad_orientations_differ():
    forward = -10 * math.log10(pi_available_gain(*PADS["noise_pi_forward"]))
    reverse = -10 * math.log10(pi_available_gain(*PADS["noise_pi_reverse"]))
    assert reverse - forward == pytest.approx(0.6227, abs=1e-3)
    assert -10 * math.log10(pi_available_gain(150, 37.5, 150)) == pytest.approx(6.0206, abs=1e-4)


#---- band and worst point -----------------------------------------------------
@pytest.mark.parametrize("order", ["worst_low", "worst_high"])
def test_band_maximum_ignores_points_outside(tmp_path, order):
    frequency = np.array([10, 11.9, 12, 15, 18, 21, 24, 24.1, 26]) * 1e9
    nf_db = np.array([9, 9, 4.5, 3.5, 3.2, 3.4, 4.0, 9, 9])
    if order == "worst_high":
        nf_db[2:7] = nf_db[2:7][::-1]
    values = printed(run_cli(write_spectrum(tmp_path / "nf.dat", frequency, inoise_for(nf_db))))
    assert values["nf_max_db"] == pytest.approx(4.5, abs=1e-4)
    assert values["nf_min_db"] == pytest.approx(3.2, abs=1e-4)


def test_band_edges_interpolated(tmp_path):
    frequency = np.array([10, 14, 22, 26]) * 1e9
    nf_db = np.array([2.0, 3.0, 3.0, 5.0])
    path = write_spectrum(tmp_path / "nf.dat", frequency, inoise_for(nf_db))
    assert figures(path)["nf_max_db"] == pytest.approx(4.0, abs=1e-6)
    assert figures(path)["nf_min_db"] == pytest.approx(2.5, abs=1e-6)


def test_band_and_resistance_options(tmp_path):
    frequency = np.array([1, 2, 3, 4]) * 1e9
    path = write_spectrum(tmp_path / "nf.dat", frequency, inoise_for([1, 2, 6, 1]))
    values = printed(run_cli(path, "--fmin", "1e9", "--fmax", "2e9"))
    assert values["nf_max_db"] == pytest.approx(2, abs=1e-4)

    inoise = np.full(4, math.sqrt(4 * KT0 * 50))
    path = write_spectrum(tmp_path / "flat.dat", frequency, inoise)
    values = printed(run_cli(path, "--fmin", "1e9", "--fmax", "4e9", "--rs", "100"))
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-4)


@pytest.mark.parametrize("header", ["frequency       inoise_spectrum",
                                    "frequency       noise1.inoise_spectrum"])
def test_vector_name_header_accepted(tmp_path, header):
    frequency = np.array([12, 18, 24]) * 1e9
    path = write_spectrum(tmp_path / "nf.dat", frequency, inoise_for([3, 3.5, 3]), header)
    assert figures(path)["nf_max_db"] == pytest.approx(3.5, abs=1e-6)


#---- refused input ------------------------------------------------------------
ROWS = " 1.2e10  1.0e-9\n 1.8e10  1.0e-9\n 2.4e10  1.0e-9\n"

GARBLED = {
    "empty":          "",
    "blank_lines":    "\n\n",
    "header_only":    " frequency       inoise_spectrum\n",
    "text":           "hello world\n",
    "letter":         " 1.2e10  1.0e-9\n 1.8e10  abc\n 2.4e10  1.0e-9\n",
    "one_column":     " 1.2e10\n 1.8e10\n 2.4e10\n",
    "two_vectors":    " 1.2e10  1.0e-9  1.2e10  2.0e-10\n 2.4e10  1.0e-9  2.4e10  2.0e-10\n",
    "complex":        " 1.2e10  1.0e-9  0.0\n 2.4e10  1.0e-9  0.0\n",
    "output_noise":   " frequency       onoise_spectrum\n" + ROWS,
    "not_a_number":   " 1.2e10  nan\n 1.8e10  1.0e-9\n 2.4e10  1.0e-9\n",
    "negative":       " 1.2e10  -1.0e-9\n 1.8e10  1.0e-9\n 2.4e10  1.0e-9\n",
    "unsorted":       " 1.8e10  1.0e-9\n 1.2e10  1.0e-9\n 2.4e10  1.0e-9\n",
    "band_uncovered": " 1.2e10  1.0e-9\n 1.8e10  1.0e-9\n 2.0e10  1.0e-9\n",
    "single_point":   " 1.8e10  1.0e-9\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_refused(tmp_path, case):
    path = tmp_path / "bad.dat"
    path.write_text(GARBLED[case])
    with pytest.raises(MeasurementError):
        figures(path)
    result = run_cli(path)
    assert result.returncode != 0
    assert "error" in result.stderr and "bad.dat" in result.stderr
    assert result.stdout == ""


def test_binary_file_refused(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_bytes(bytes(range(256)) * 4)
    result = run_cli(path)
    assert result.returncode != 0 and "bad.dat" in result.stderr


def test_missing_file_refused(tmp_path):
    result = run_cli(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "no such file" in result.stderr
