# ==============================================================================
# test_plots.py  Datasheet plots from a small sign-off run
# ==============================================================================
# The run folder is written here at the made-up corners tt and hot of
# datasheet_config.toml, with flat responses whose curves are known.

import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from measure import MeasurementError
from measure.datasheet import read_configuration
from measure.plots import (COMPRESSION_COLUMNS, DIFF_PLOTS, IIP3_BAND_COLUMNS, PLOTS, balun_curves, balun_data,
                           mode_curves, mode_data, noise_data, read_envelope, read_records, sparams_curves, sparams_data,
                           stability_curves, wake_data)
from measure.sparams import write_s3p

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"

KT0 = 1.380649e-23 * 290.0

# Unequal S11 and S22, S21 and S12, so a swapped index shows.
MATRICES = {
    "tt":  {"s11": 0.1, "s21": 10.0, "s12": 0.01, "s22": 0.5},
    "hot": {"s11": 0.2j, "s21": -5.0, "s12": 0.02, "s22": 0.25},
}
SWEEP = np.geomspace(0.1e9, 100e9, 61)

# Low gain scales S21 alone, by 0.25 (12.04 dB).
LOW_GAIN = 0.25

# Input noise of the source resistance alone (3.01 dB) and of three times it (6.02 dB)
NOISE = {"tt": 1.0, "hot": 3.0}
NOISE_SWEEP = np.arange(10e9, 26.5e9, 1e9)

LOG_AFTER = """\
No. of Data Rows : 108000
t_en                =  5.000000e-09
t_boost_end         =  5.500000e-08
en after a clk edge: boost 50.000 ns, wake 36.5 ns, gain 16.9 dB, overshoot 0.405 dB
wake_ns = 3.6500000000e+01
"""
LOG_BEFORE = """\
No. of Data Rows : 108000
t_en                =  4.600000e-09
t_boost_end         =  5.460000e-08
en before a clk edge: boost 50.000 ns, wake 34.25 ns, gain 16.95 dB, overshoot 0.418 dB
wake_ns = 3.4250000000e+01
"""


#---- helpers ------------------------------------------------------------------
def write_s2p(path, s11, s21, s12, s22):
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for frequency in SWEEP:
        values = [complex(s11), complex(s21), complex(s12), complex(s22)]
        lines.append(f"{frequency:.6e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def write_envelope(path, start_ns, settled_db):
    middle = np.arange(0.5, 300, 0.5) * 1e-9
    gain = settled_db - 30 * np.exp(-np.maximum(middle * 1e9 - start_ns, 0) / 8)
    rows = [" mid             gain           "] + [f" {m:.8e}  {g:.8e} " for m, g in zip(middle, gain)]
    path.write_text("\n".join(rows) + "\n")


def make_run(folder):
    for corner, matrix in MATRICES.items():
        (folder / "spec" / "sp" / corner).mkdir(parents=True)
        write_s2p(folder / "spec" / "sp" / corner / "bigbandlna.s2p", **matrix)
        (folder / "spec" / "nf" / corner).mkdir(parents=True)
        inoise = math.sqrt(NOISE[corner] * 4 * KT0 * 50)
        (folder / "spec" / "nf" / corner / "nf_noise.txt").write_text(
            "".join(f" {f:.10e}  {inoise:.10e} \n" for f in NOISE_SWEEP))
        modes = folder / "spec" / "sp_low" / corner
        modes.mkdir(parents=True)
        write_s2p(modes / "bigbandlna_high.s2p", **matrix)
        write_s2p(modes / "bigbandlna_low.s2p", **{**matrix, "s21": matrix["s21"] * LOW_GAIN})
    for name, log, start, settled in (("tt", LOG_AFTER, 5.0, 16.9), ("tt_ten_4.8n", LOG_BEFORE, 4.6, 16.95)):
        wake = folder / "spec" / "wake" / name
        wake.mkdir(parents=True)
        (wake / "run.log").write_text(log)
        write_envelope(wake / "wake_envelope.txt", start, settled)
    return folder


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "records"
    folder.mkdir()
    shutil.copy(CASES / "datasheet_model_compression.csv", folder / "model_compression.csv")
    shutil.copy(CASES / "datasheet_model_iip3_band.csv", folder / "model_iip3_band.csv")
    return folder


def draw(run, records, out, *options):
    return subprocess.run([sys.executable, "-m", "measure.plots", str(run), "--out", str(out),
                           "--config", str(CONFIG), "--records", str(records), *options],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def chunks(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    position, found = 8, []
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        found.append((kind.decode(), data[position + 8:position + 8 + length]))
        position += 12 + length
    return found


def db(value):
    return 20 * math.log10(abs(value))


#---- curves -------------------------------------------------------------------
def test_sparams_curves_in_the_view(run):
    curves = sparams_curves(sparams_data(run, ["tt", "hot"]))
    assert list(curves) == ["tt", "hot"]
    for corner, matrix in MATRICES.items():
        curve = curves[corner]
        assert curve["ghz"].min() >= 5 and curve["ghz"].max() <= 35 and curve["ghz"].size > 10
        assert np.allclose(curve["s21_db"], db(matrix["s21"]), atol=1e-6)
        assert np.allclose(curve["s11_db"], db(matrix["s11"]), atol=1e-6)
        assert np.allclose(curve["s22_db"], db(matrix["s22"]), atol=1e-6)
    assert curves["tt"]["s21_db"][0] == pytest.approx(20.0)
    assert curves["hot"]["s22_db"][0] == pytest.approx(-12.0412, abs=1e-4)


def test_mode_curves_of_both_gains(run):
    curves = mode_curves(mode_data(run, ["tt", "hot"], "bigbandlna", 2))
    for corner, matrix in MATRICES.items():
        high = 20 * math.log10(abs(matrix["s21"]))
        assert np.allclose(curves[corner]["high"], high)
        assert np.allclose(curves[corner]["low"], high + 20 * math.log10(LOW_GAIN))
        assert curves[corner]["ghz"][0] >= 5 and curves[corner]["ghz"][-1] <= 35


def test_stability_curves_over_the_whole_range(run):
    curves = stability_curves(sparams_data(run, ["tt", "hot"]))
    # tt: det S = 0.05 - 0.1, K = (1 - 0.01 - 0.25 + 0.0025) / 0.2, B1 = 1 + 0.01 - 0.25 - 0.0025
    assert curves["tt"]["ghz"][0] == pytest.approx(0.1) and curves["tt"]["ghz"][-1] == pytest.approx(100)
    assert np.allclose(curves["tt"]["k"], 3.7125, atol=1e-6)
    assert np.allclose(curves["tt"]["b1"], 0.7575, atol=1e-6)
    # hot: det S = 0.05j + 0.1, K = (1 - 0.04 - 0.0625 + 0.0125) / 0.2, B1 = 1 + 0.04 - 0.0625 - 0.0125
    assert np.allclose(curves["hot"]["k"], 4.55, atol=1e-6)
    assert np.allclose(curves["hot"]["b1"], 0.965, atol=1e-6)


def test_noise_curves_in_the_band(run):
    curves = noise_data(run, ["tt", "hot"])
    assert curves["tt"]["ghz"][0] == pytest.approx(12) and curves["tt"]["ghz"][-1] == pytest.approx(24)
    assert curves["tt"]["ghz"].size == 13
    assert np.allclose(curves["tt"]["nf_db"], 10 * math.log10(2), atol=1e-6)
    assert np.allclose(curves["hot"]["nf_db"], 10 * math.log10(4), atol=1e-6)


def test_wake_time_from_en_of_each_phase(run):
    phases = wake_data(run)
    assert [phase["label"] for phase in phases] == ["en after a clk edge", "en before a clk edge"]
    assert [phase["settled_db"] for phase in phases] == [16.9, 16.95]
    assert [phase["wake_ns"] for phase in phases] == [36.5, 34.25]
    assert phases[0]["time_ns"][0] == pytest.approx(0.5 - 5.0)
    assert phases[1]["time_ns"][0] == pytest.approx(0.5 - 4.6)
    assert phases[1]["time_ns"][-1] == pytest.approx(299.5 - 4.6)
    assert phases[0]["gain_db"][-1] == pytest.approx(16.9, abs=1e-6)


def test_records_by_corner():
    compression = read_records(CASES / "datasheet_model_compression.csv", COMPRESSION_COLUMNS)
    assert list(compression) == ["tt", "hot"]
    for columns in compression.values():
        assert np.allclose(columns["gain_db"], columns["pout_dbm"] - columns["pin_dbm"])
    assert list(compression["hot"]["pin_dbm"]) == [-40, -30, -20, -10]
    band = read_records(CASES / "datasheet_model_iip3_band.csv", IIP3_BAND_COLUMNS)
    assert list(band["hot"]["iip3_dbm"]) == [-9.5, -11, -10.25]
    assert list(band["tt"]["freq_ghz"]) == [12, 18, 24]


#---- files --------------------------------------------------------------------
def test_every_plot_small_plain_and_repeatable(run, records, tmp_path):
    first = draw(run, records, tmp_path / "first")
    assert first.returncode == 0, first.stderr
    second = draw(run, records, tmp_path / "second")
    assert second.returncode == 0, second.stderr

    for name in PLOTS:
        path = tmp_path / "first" / f"{name}.png"
        with Image.open(path) as image:
            assert image.size == (800, 500)
        assert path.stat().st_size < 80_000
        kinds = [kind for kind, _ in chunks(path)]
        assert "tIME" not in kinds
        texts = [data for kind, data in chunks(path) if kind in ("tEXt", "iTXt", "zTXt")]
        assert len(texts) == 1 and texts[0].startswith(b"Comment\0Generated by measure/plots.py from ")
        assert path.read_bytes() == (tmp_path / "second" / f"{name}.png").read_bytes()


def test_other_data_give_another_file(run, records, tmp_path):
    assert draw(run, records, tmp_path / "first", "--only", "noise_figure").returncode == 0
    inoise = math.sqrt(2 * 4 * KT0 * 50)
    (run / "spec" / "nf" / "hot" / "nf_noise.txt").write_text(
        "".join(f" {f:.10e}  {inoise:.10e} \n" for f in NOISE_SWEEP))
    assert draw(run, records, tmp_path / "second", "--only", "noise_figure").returncode == 0
    assert (tmp_path / "first" / "noise_figure.png").read_bytes() != \
        (tmp_path / "second" / "noise_figure.png").read_bytes()


#---- refused input ------------------------------------------------------------
MISSING = {
    "sparams":           "spec/sp/hot/bigbandlna.s2p",
    "sparams_modes":     "spec/sp_low/hot/bigbandlna_low.s2p",
    "stability":         "spec/sp/tt/bigbandlna.s2p",
    "noise_figure":      "spec/nf/hot/nf_noise.txt",
    "wake":              "spec/wake/tt_ten_4.8n/wake_envelope.txt",
}


@pytest.mark.parametrize("name", MISSING)
def test_missing_run_file_named(run, records, tmp_path, name):
    (run / MISSING[name]).unlink()
    done = draw(run, records, tmp_path / "out", "--only", name)
    assert done.returncode == 1
    assert "measure.plots: error:" in done.stderr and MISSING[name] in done.stderr
    assert not (tmp_path / "out" / f"{name}.png").exists()


@pytest.mark.parametrize("name", ["model_compression", "model_iip3_band"])
def test_missing_record_named(run, records, tmp_path, name):
    (records / f"{name}.csv").unlink()
    done = draw(run, records, tmp_path / "out", "--only", name)
    assert done.returncode == 1
    assert f"{name}.csv: no such file" in done.stderr


def test_missing_run_folder(records, tmp_path):
    done = draw(tmp_path / "absent", records, tmp_path / "out")
    assert done.returncode == 1 and "no such run folder" in done.stderr


def test_unknown_plot_name(run, records, tmp_path):
    done = draw(run, records, tmp_path / "out", "--only", "sparams,smith")
    assert done.returncode == 2 and "smith" in done.stderr


GARBLED_RECORDS = {
    "header":     "corner,pin,pout,gain\ntt,-40,-25,15\ntt,-30,-15,15\n",
    "text":       "corner,pin_dbm,pout_dbm,gain_db\ntt,-40,-25,15\ntt,-30,high,15\n",
    "short_row":  "corner,pin_dbm,pout_dbm,gain_db\ntt,-40,-25,15\ntt,-30,-15\n",
    "no_corner":  "corner,pin_dbm,pout_dbm,gain_db\ntt,-40,-25,15\n,-30,-15,15\n",
    "falling":    "corner,pin_dbm,pout_dbm,gain_db\ntt,-30,-15,15\ntt,-40,-25,15\n",
    "one_point":  "corner,pin_dbm,pout_dbm,gain_db\ntt,-40,-25,15\nhot,-40,-27,13\nhot,-30,-17,13\n",
    "not_finite": "corner,pin_dbm,pout_dbm,gain_db\ntt,-40,-25,15\ntt,-30,nan,15\n",
    "empty":      "corner,pin_dbm,pout_dbm,gain_db\n",
}


@pytest.mark.parametrize("case", GARBLED_RECORDS)
def test_garbled_record_refused(tmp_path, case):
    path = tmp_path / "model_compression.csv"
    path.write_text(GARBLED_RECORDS[case])
    with pytest.raises(MeasurementError, match="model_compression.csv"):
        read_records(path, COMPRESSION_COLUMNS)


GARBLED_ENVELOPES = {
    "no_header":  " 1e-9 10\n 2e-9 11\n",
    "time_scale": " time gain\n 1e-9 10\n 2e-9 11\n",
    "falling":    " mid gain\n 2e-9 10\n 1e-9 11\n",
    "text":       " mid gain\n 1e-9 10\n 2e-9 eleven\n",
    "three":      " mid gain\n 1e-9 10 1\n 2e-9 11 1\n",
    "one_row":    " mid gain\n 1e-9 10\n",
}


@pytest.mark.parametrize("case", GARBLED_ENVELOPES)
def test_garbled_envelope_refused(tmp_path, case):
    path = tmp_path / "wake_envelope_1.txt"
    path.write_text(GARBLED_ENVELOPES[case])
    with pytest.raises(MeasurementError, match="wake_envelope_1.txt"):
        read_envelope(path)


@pytest.mark.parametrize("folder, drop", [("tt_ten_4.8n", "en before a clk edge"), ("tt", "t_en")])
def test_log_without_its_phase_refused(run, folder, drop):
    log = run / "spec" / "wake" / folder / "run.log"
    lines = log.read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith(drop))
    log.write_text("\n".join(lines[:last] + lines[last + 1:]) + "\n")
    with pytest.raises(MeasurementError, match="run.log"):
        wake_data(run)


def test_one_en_phase_refused(run):
    shutil.rmtree(run / "spec" / "wake" / "tt_ten_4.8n")
    with pytest.raises(MeasurementError, match="expected runs at two en times"):
        wake_data(run)


def test_corners_come_from_the_configuration():
    assert [corner["name"] for corner in read_configuration(CONFIG)["corners"]] == ["tt", "hot"]


def test_record_files_may_name_their_generator(tmp_path):
    path = tmp_path / "band.csv"
    path.write_text("# Generated by model/records.py band\ncorner,freq_ghz,iip3_dbm\n"
                    "tt,12,-8.5\ntt,18,-10\n")
    records = read_records(path, IIP3_BAND_COLUMNS)
    assert list(records["tt"]["iip3_dbm"]) == [-8.5, -10.0]


#---- differential version -----------------------------------------------------
DIFF_CONFIG = CASES / "datasheet_diff_config.toml"

# A balun whose rfoutn lags the ideal antiphase by a phase, and falls short of
# rfoutp by an amplitude, each rising linearly with frequency: 0.5 dB and
# -4 deg at 18 GHz at tt. At hot the balun is ideal.
BALUN = {"tt": (0.5, -4.0), "hot": (0.0, 0.0)}
BALUN_S21 = {"tt": 4.0 * np.exp(-0.5j), "hot": -3.0j}


def balun_matrix(corner, frequency):
    amplitude_db, phase_deg = (value * frequency / 18e9 for value in BALUN[corner])
    s21 = BALUN_S21[corner]
    s31 = -s21 * 10 ** (-amplitude_db / 20) * np.exp(-1j * np.radians(phase_deg))
    return np.array([[0.2, 0.01, 0.01], [s21, 0.3, 0.02], [s31, 0.02, 0.35]])


def make_diff_run(folder):
    for corner in BALUN:
        (folder / "spec" / "sp" / corner).mkdir(parents=True)
        write_s3p(folder / "spec" / "sp" / corner / "bigbandlna_diff.s3p", SWEEP,
                  np.array([balun_matrix(corner, frequency) for frequency in SWEEP]))
        modes = folder / "spec" / "sp_low" / corner
        modes.mkdir(parents=True)
        high = np.array([balun_matrix(corner, frequency) for frequency in SWEEP])
        low = high.copy()
        low[:, 1:, 0] *= LOW_GAIN
        write_s3p(modes / "bigbandlna_diff_high.s3p", SWEEP, high)
        write_s3p(modes / "bigbandlna_diff_low.s3p", SWEEP, low)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,14.5,dB,schematic\n")
    return folder


@pytest.fixture
def diff_run(tmp_path):
    return make_diff_run(tmp_path / "diff_run")


def draw_both(run, diff_run, records, out, *options):
    return draw(run, records, out, "--diff-run", str(diff_run), "--diff-config", str(DIFF_CONFIG), *options)


def test_balun_imbalance_curves(diff_run):
    curves = balun_curves(balun_data(diff_run, ["tt", "hot"]))
    tt = curves["tt"]
    assert tt["band_ghz"][0] < 12 < tt["band_ghz"][1] and tt["band_ghz"][-2] < 24 < tt["band_ghz"][-1]
    assert np.allclose(tt["amplitude_db"], 0.5 * tt["band_ghz"] / 18, atol=1e-6)
    assert np.allclose(tt["phase_deg"], -4.0 * tt["band_ghz"] / 18, atol=1e-6)
    middle = np.argmin(abs(tt["band_ghz"] - 18))
    assert tt["amplitude_db"][middle] == pytest.approx(0.5 * tt["band_ghz"][middle] / 18, abs=1e-6)
    assert np.allclose(curves["hot"]["amplitude_db"], 0, atol=1e-9)
    assert np.allclose(curves["hot"]["phase_deg"], 0, atol=1e-9)


def test_balun_gain_curves(diff_run):
    curves = balun_curves(balun_data(diff_run, ["tt", "hot"]))
    for corner, curve in curves.items():
        assert curve["ghz"].min() >= 5 and curve["ghz"].max() <= 35
        s = np.array([balun_matrix(corner, frequency) for frequency in curve["ghz"] * 1e9])
        assert np.allclose(curve["s21_db"], db(BALUN_S21[corner]), atol=1e-6)
        assert np.allclose(curve["s31_db"], 20 * np.log10(abs(s[:, 2, 0])), atol=1e-6)
        assert np.allclose(curve["sds21_db"], 20 * np.log10(abs(s[:, 1, 0] - s[:, 2, 0]) / math.sqrt(2)),
                           atol=1e-6)
        assert np.allclose(curve["s11_db"], db(0.2), atol=1e-6)
    # an ideal balun's S_ds21 is 3 dB above either output
    assert np.allclose(curves["hot"]["sds21_db"], db(3.0) + 10 * math.log10(2), atol=1e-6)


def test_balun_plot_small_plain_and_repeatable(run, diff_run, records, tmp_path):
    for folder in ("first", "second"):
        done = draw_both(run, diff_run, records, tmp_path / folder, "--only", "sparams_diff")
        assert done.returncode == 0, done.stderr
    path = tmp_path / "first" / "sparams_diff.png"
    with Image.open(path) as image:
        assert image.size == (800, 500)
    assert path.stat().st_size < 80_000
    texts = [data for kind, data in chunks(path) if kind in ("tEXt", "iTXt", "zTXt")]
    assert texts == [b"Comment\0Generated by measure/plots.py from spec/sp/*/bigbandlna_diff.s3p"]
    assert path.read_bytes() == (tmp_path / "second" / "sparams_diff.png").read_bytes()


def test_every_plot_with_the_differential_run(run, diff_run, records, tmp_path):
    done = draw_both(run, diff_run, records, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == \
        sorted(f"{name}.png" for name in [*PLOTS, *DIFF_PLOTS])


def test_no_balun_plot_without_the_differential_run(run, records, tmp_path):
    assert draw(run, records, tmp_path / "out").returncode == 0
    assert not (tmp_path / "out" / "sparams_diff.png").exists()


def test_missing_s3p_named(run, diff_run, records, tmp_path):
    (diff_run / "spec" / "sp" / "hot" / "bigbandlna_diff.s3p").unlink()
    done = draw_both(run, diff_run, records, tmp_path / "out", "--only", "sparams_diff")
    assert done.returncode == 1
    assert "spec/sp/hot/bigbandlna_diff.s3p: no such file" in done.stderr
    assert not (tmp_path / "out" / "sparams_diff.png").exists()


def test_differential_mode_curves_of_both_gains(diff_run):
    curves = mode_curves(mode_data(diff_run, ["tt", "hot"], "bigbandlna_diff", 3))
    for corner in BALUN:
        assert np.allclose(curves[corner]["low"], curves[corner]["high"] + 20 * math.log10(LOW_GAIN))


def test_missing_differential_mode_file_named(run, diff_run, records, tmp_path):
    (diff_run / "spec" / "sp_low" / "tt" / "bigbandlna_diff_high.s3p").unlink()
    done = draw_both(run, diff_run, records, tmp_path / "out", "--only", "sparams_modes_diff")
    assert done.returncode == 1
    assert "spec/sp_low/tt/bigbandlna_diff_high.s3p" in done.stderr


def test_s3p_of_two_ports_refused(diff_run):
    path = diff_run / "spec" / "sp" / "tt" / "bigbandlna_diff.s3p"
    write_s2p(path, **MATRICES["tt"])
    with pytest.raises(MeasurementError, match="bigbandlna_diff.s3p"):
        balun_data(diff_run, ["tt"])


@pytest.mark.parametrize("damage, named", [
    (lambda run: shutil.rmtree(run), "no such run folder"),
    (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv: no such file"),
])
def test_broken_differential_run_refused(run, diff_run, records, tmp_path, damage, named):
    damage(diff_run)
    done = draw_both(run, diff_run, records, tmp_path / "out")
    assert done.returncode == 1
    assert "measure.plots: error:" in done.stderr and named in done.stderr
    assert not (tmp_path / "out" / "sparams.png").exists()


@pytest.mark.parametrize("options", [["--only", "sparams_diff"], ["--diff-config", str(DIFF_CONFIG)]])
def test_differential_options_need_the_run(run, records, tmp_path, options):
    done = draw(run, records, tmp_path / "out", *options)
    assert done.returncode == 2 and "--diff-run" in done.stderr


def test_balun_without_transmission_refused(diff_run):
    path = diff_run / "spec" / "sp" / "hot" / "bigbandlna_diff.s3p"
    s = np.array([balun_matrix("hot", frequency) for frequency in SWEEP])
    s[:, 2, 0] = 0
    write_s3p(path, SWEEP, s)
    with pytest.raises(MeasurementError, match="hot/bigbandlna_diff.s3p: no transmission"):
        balun_data(diff_run, ["tt", "hot"])
