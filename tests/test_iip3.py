# ==============================================================================
# test_iip3.py  IIP3 from synthetic one-tone and two-tone data
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.iip3 import (amplitude_to_dbm, fit_single_tone, iip3_dbm, quadrature_ratio, tone_gains,
                          two_tone_iip3_dbm)

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# vout = a1 vin + a3 vin^3 with these values has IIP3 amplitude
# sqrt(4/3 * 10/200) = 0.2582 V, or 10 log10(0.6667) = -1.7609 dBm.
A1 = 10.0
A3 = -200.0
IIP3_DBM = -1.7609

SAMPLES = 4096


#---- helpers ------------------------------------------------------------------
def polynomial(x):
    return A1 * x + A3 * x ** 3


def tone_amplitudes(signal, bins):
    """Peak amplitudes at whole-cycle FFT bins of one period of samples."""
    spectrum = np.fft.rfft(signal) / signal.size * 2
    return abs(spectrum[list(bins)])


def single_tone_output(amplitude):
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    return tone_amplitudes(polynomial(amplitude * np.cos(phase)), [1])[0]


#---- units --------------------------------------------------------------------
def test_amplitude_to_dbm():
    assert amplitude_to_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert amplitude_to_dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-12)
    assert amplitude_to_dbm(1.0, ohms=100) == pytest.approx(10 * math.log10(5), abs=1e-12)


def test_iip3_from_coefficients():
    assert iip3_dbm(A1, A3) == pytest.approx(IIP3_DBM, abs=1e-4)
    assert iip3_dbm(A1, -A3) == pytest.approx(IIP3_DBM, abs=1e-4)
    assert iip3_dbm(2 * A1, A3) == pytest.approx(IIP3_DBM + 10 * math.log10(2), abs=1e-4)
    assert iip3_dbm(A1, 0.0) == math.inf


#---- single tone --------------------------------------------------------------
@pytest.mark.parametrize("levels_dbm", [(-25, -20, -15), (-15, -20, -25)])
def test_single_tone_fit_recovers_coefficients(levels_dbm):
    vin = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.array(levels_dbm) / 10))
    vout = [single_tone_output(a) for a in vin]

    a1, a3 = fit_single_tone(vin, vout)
    assert a1 == pytest.approx(A1, rel=1e-9)
    assert a3 == pytest.approx(A3, rel=1e-6)
    assert iip3_dbm(a1, a3) == pytest.approx(IIP3_DBM, abs=1e-4)


def test_single_tone_fit_of_linear_gain():
    a1, a3 = fit_single_tone([0.01, 0.02, 0.04], [0.05, 0.10, 0.20])
    assert a1 == pytest.approx(5.0, rel=1e-12)
    assert a3 == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vin, vout", [
    ([0.01, 0.02], [0.1, 0.2]),
    ([0.01, 0.01, 0.02], [0.1, 0.1, 0.2]),
    ([0.01, 0.02, 0.03], [0.1, 0.2]),
    ([0.0, 0.02, 0.03], [0.0, 0.2, 0.3]),
    ([0.01, 0.02, float("nan")], [0.1, 0.2, 0.3]),
])
def test_single_tone_refuses_bad_levels(vin, vout):
    with pytest.raises(MeasurementError):
        fit_single_tone(vin, vout)


#---- two tones ----------------------------------------------------------------
def test_two_tone_known_products():
    assert two_tone_iip3_dbm(-30, -15, -75) == pytest.approx(0.0, abs=1e-12)
    assert two_tone_iip3_dbm(-30, -15, -65) == pytest.approx(-5.0, abs=1e-12)
    assert two_tone_iip3_dbm(-20, -5, -75) == pytest.approx(15.0, abs=1e-12)


@pytest.mark.parametrize("pim3", [(-75, -71), (-71, -75)])
def test_two_tone_worst_side(pim3):
    assert two_tone_iip3_dbm(-30, (-15, -15), pim3) == pytest.approx(-2.0, abs=1e-12)


def test_two_tone_agrees_with_polynomial():
    # tones on bins 9 and 10, IM3 on bins 8 and 11, each tone at -30 dBm
    amplitude = math.sqrt(2 * 50 * 1e-6)
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    signal = polynomial(amplitude * (np.cos(9 * phase) + np.cos(10 * phase)))
    fund = tone_amplitudes(signal, [9, 10])
    im3 = tone_amplitudes(signal, [8, 11])

    assert fund == pytest.approx(A1 * amplitude + 2.25 * A3 * amplitude ** 3, rel=1e-9)
    assert im3 == pytest.approx(0.75 * abs(A3) * amplitude ** 3, rel=1e-9)

    result = two_tone_iip3_dbm(-30, amplitude_to_dbm(fund), amplitude_to_dbm(im3))
    assert result == pytest.approx(IIP3_DBM, abs=0.05)


def test_two_tone_refuses_unpaired_powers():
    with pytest.raises(MeasurementError):
        two_tone_iip3_dbm(-30, (-15, -15), (-75,))
    with pytest.raises(MeasurementError):
        two_tone_iip3_dbm(-30, -15, float("nan"))


#---- waveform files -----------------------------------------------------------
FREQUENCY = 18e9
STEP      = 1 / (40 * FREQUENCY)
HEADER    = "time v(rfout) v(rf_src)"
WINDOW    = ["--window", "1e-9", "2e-9"]


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.iip3", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def emf_for(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def write_waveforms(path, time, output, source, header=HEADER):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = [f" {header} "]
    lines += [f" {t:.10e} {o:.10e} {v:.10e} " for t, o, v in zip(time, output, source)]
    path.write_text("\n".join(lines) + "\n")
    return path


def tone_file(path, level_dbm, a1=A1, a3=A3, stop=2e-9):
    time = np.arange(round(stop / STEP) + 1) * STEP
    source = emf_for(level_dbm) * np.sin(2 * np.pi * FREQUENCY * time)
    vin = source / 2
    return write_waveforms(path, time, a1 * vin + a3 * vin ** 3, source)


def tone_files(folder, levels_dbm=(-40, -35, -30), **polynomial_terms):
    return [tone_file(folder / f"tone_{number}.txt", level, **polynomial_terms)
            for number, level in enumerate(levels_dbm, start=1)]


def tone_cli(files, *window):
    return run_cli("tone", "--frequency", FREQUENCY, *(window or WINDOW), *files)


#---- single-tone command ------------------------------------------------------
@pytest.mark.parametrize("levels_dbm", [(-40, -35, -30), (-30, -35, -40), (-35, -40, -30)])
def test_tone_command_recovers_polynomial(tmp_path, levels_dbm):
    values = printed(tone_cli(tone_files(tmp_path, levels_dbm)))
    assert values["a1"] == pytest.approx(A1, rel=1e-4)
    assert values["a3"] == pytest.approx(A3, rel=1e-3)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)


def test_tone_command_keeps_the_sign_of_a3(tmp_path):
    values = printed(tone_cli(tone_files(tmp_path, a3=-A3)))
    assert values["a3"] == pytest.approx(-A3, rel=1e-3)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)


def test_tone_command_window_anywhere_on_the_grid(tmp_path):
    files = tone_files(tmp_path, stop=3e-9)
    start = 7 * STEP
    values = printed(tone_cli(files, "--window", start, start + 30 / FREQUENCY))
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.01)


#---- quadrature cubic ---------------------------------------------------------
def quadrature_files(folder, a3_quadrature, levels_dbm=(-40, -35, -30)):
    """Tones through a1 v + a3 v^3 + a3_quadrature d(v^3)/dt / (2 pi f)."""
    paths = []
    for number, level in enumerate(levels_dbm, start=1):
        time = np.arange(round(2e-9 / STEP) + 1) * STEP
        phase = 2 * np.pi * FREQUENCY * time
        source = emf_for(level) * np.sin(phase)
        vin = source / 2
        turned = 3 * vin ** 2 * (emf_for(level) / 2) * np.cos(phase)
        output = A1 * vin + A3 * vin ** 3 + a3_quadrature * turned
        paths.append(write_waveforms(folder / f"tone_{number}.txt", time, output, source))
    return paths


@pytest.mark.parametrize("a3_quadrature", [-120.0, 0.0, 300.0])
def test_quadrature_ratio_recovers_the_turned_cubic(tmp_path, a3_quadrature):
    vin, gain = tone_gains(quadrature_files(tmp_path, a3_quadrature), FREQUENCY, 1e-9, 2e-9)
    assert quadrature_ratio(vin, gain) == pytest.approx(a3_quadrature / A1, rel=0.01, abs=0.01)


def test_quadrature_leaves_the_magnitude_fit_alone(tmp_path):
    vin, gain = tone_gains(quadrature_files(tmp_path, -120.0), FREQUENCY, 1e-9, 2e-9)
    a1, a3 = fit_single_tone(vin, vin * np.abs(gain))
    assert a1 == pytest.approx(A1, rel=1e-3)
    assert a3 == pytest.approx(A3, rel=0.02)


def test_quadrature_needs_three_levels():
    with pytest.raises(MeasurementError):
        quadrature_ratio([0.01, 0.02], [10, 9.9])
    with pytest.raises(MeasurementError):
        quadrature_ratio([0.01, 0.02, 0.04], [10, 9.9, np.nan])


#---- cubic through ngspice ----------------------------------------------------
# tests/cases/tone_polynomial.sp holds vout = 6 vin - 900 vin^3, an IIP3 of
# 10 log10(4/3 * 6/900 / 0.1) = -10.51 dBm. The grid's linear interpolation
# lowers both fundamentals by about 0.25 %, which leaves a1 alone and raises
# |a3| by 0.5 %, 0.02 dB of IIP3.
POLYNOMIAL_A1   = 6.0
POLYNOMIAL_A3   = -900.0
POLYNOMIAL_IIP3 = 10 * math.log10(4 / 3 * 6 / 900 / 0.1)


def run_polynomial_deck(folder, a3=POLYNOMIAL_A3):
    deck = (CASES / "tone_polynomial.sp").read_text()
    deck = deck.replace(".param a3   = -900", f".param a3   = {a3:g}")
    assert f".param a3   = {a3:g}" in deck
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return [folder / f"tone_{number}.txt" for number in (1, 2, 3)]


@pytest.mark.parametrize("a3", [POLYNOMIAL_A3, -POLYNOMIAL_A3])
def test_ngspice_cubic_recovered(tmp_path, a3):
    values = printed(tone_cli(run_polynomial_deck(tmp_path, a3)))
    assert values["a1"] == pytest.approx(POLYNOMIAL_A1, rel=1e-3)
    assert values["a3"] == pytest.approx(a3, rel=0.02)
    assert values["iip3_dbm"] == pytest.approx(POLYNOMIAL_IIP3, abs=0.1)


#---- refused single-tone input ------------------------------------------------
ROWS = " 0.0 0.0 0.0\n 1.0e-12 1.0e-3 2.0e-4\n 2.0e-12 2.0e-3 4.0e-4\n"

GARBLED = {
    "empty":          "",
    "blank_lines":    "\n\n",
    "header_only":    f" {HEADER}\n",
    "no_header":      ROWS,
    "text":           "hello world\n",
    "missing_source": " time v(rfout)\n 0.0 0.0\n 1.0e-12 1.0e-3\n",
    "renamed_output": " time v(out) v(rf_src)\n" + ROWS,
    "letter":         f" {HEADER}\n 0.0 0.0 0.0\n 1.0e-12 x 2.0e-4\n",
    "short_row":      f" {HEADER}\n 0.0 0.0 0.0\n 1.0e-12 1.0e-3\n",
    "not_a_number":   f" {HEADER}\n 0.0 0.0 0.0\n 1.0e-12 nan 2.0e-4\n",
    "infinite":       f" {HEADER}\n 0.0 0.0 0.0\n 1.0e-12 1.0e-3 inf\n",
    "falling_time":   f" {HEADER}\n 2.0e-12 0.0 0.0\n 1.0e-12 1.0e-3 2.0e-4\n",
    "uneven_steps":   f" {HEADER}\n 0.0 0.0 0.0\n 1.0e-12 1.0e-3 2.0e-4\n 2.5e-12 2.0e-3 4.0e-4\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_refused(tmp_path, case):
    files = tone_files(tmp_path)
    files[1].write_text(GARBLED[case])
    result = tone_cli(files)
    assert result.returncode != 0
    assert "error" in result.stderr and "tone_2.txt" in result.stderr
    assert result.stdout == ""


def test_binary_file_refused(tmp_path):
    files = tone_files(tmp_path)
    files[0].write_bytes(bytes(range(256)) * 4)
    result = tone_cli(files)
    assert result.returncode != 0 and "tone_1.txt" in result.stderr


def test_missing_file_refused(tmp_path):
    files = tone_files(tmp_path)
    files[2].unlink()
    result = tone_cli(files)
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("count", [1, 2])
def test_fewer_than_three_levels_refused(tmp_path, count):
    result = tone_cli(tone_files(tmp_path)[:count])
    assert result.returncode != 0
    assert "at least three" in result.stderr


def test_repeated_level_refused(tmp_path):
    result = tone_cli(tone_files(tmp_path, (-40, -30, -30)))
    assert result.returncode != 0
    assert "same input level" in result.stderr


@pytest.mark.parametrize("window", [("1e-9", "1.99e-9"), ("1e-9", "2.0139e-9"), ("1e-9", "1e-9")])
def test_window_of_part_cycles_refused(tmp_path, window):
    result = tone_cli(tone_files(tmp_path), "--window", *window)
    assert result.returncode != 0
    assert "error" in result.stderr and result.stdout == ""


def test_window_off_the_grid_refused(tmp_path):
    start = 1e-9 + STEP / 2
    result = tone_cli(tone_files(tmp_path), "--window", start, start + 1e-9)
    assert result.returncode != 0
    assert "grid" in result.stderr


def test_window_outside_the_file_refused(tmp_path):
    result = tone_cli(tone_files(tmp_path), "--window", "1.5e-9", "2.5e-9")
    assert result.returncode != 0
    assert "outside" in result.stderr


def test_coarse_grid_refused(tmp_path):
    time = np.arange(73) * 1 / (12 * FREQUENCY)
    source = emf_for(-30) * np.sin(2 * np.pi * FREQUENCY * time)
    files = [write_waveforms(tmp_path / f"tone_{n}.txt", time, A1 * source / 2, source)
             for n in (1, 2, 3)]
    result = tone_cli(files, "--window", 0, 6 / FREQUENCY)
    assert result.returncode != 0
    assert "fewer than 20" in result.stderr


#---- two-tone command ---------------------------------------------------------
LOW, HIGH = 17.75e9, 18.25e9


def two_tone_file(path, output_of, level_dbm=-30, stop=8e-9, low=LOW, high=HIGH):
    time = np.arange(round(stop / STEP) + 1) * STEP
    emf = emf_for(level_dbm)
    source = emf * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 1.0))
    return write_waveforms(path, time, output_of(time, source / 2), source)


def two_tone_cli(path, *window):
    return run_cli("two-tone", "--tones", LOW, HIGH,
                   *(window or ["--window", "4e-9", "8e-9"]), path)


def test_two_tone_command_agrees_with_polynomial(tmp_path):
    path = two_tone_file(tmp_path / "two_tone.txt", lambda time, vin: polynomial(vin))
    values = printed(two_tone_cli(path))
    assert values["pin_dbm"] == pytest.approx(-30, abs=1e-3)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_two_tone_command_takes_the_worse_side(tmp_path, worse):
    # output tones of 0.1 V (-10 dBm) with IM3 at -60 and -70 dBm
    fund = 0.1
    strong, weak = math.sqrt(2 * 50 * 1e-9), math.sqrt(2 * 50 * 1e-10)
    low_im3, high_im3 = (strong, weak) if worse == "low" else (weak, strong)

    def output_of(time, vin):
        return (fund * np.cos(2 * np.pi * LOW * time) + fund * np.cos(2 * np.pi * HIGH * time)
                + low_im3 * np.cos(2 * np.pi * (2 * LOW - HIGH) * time + 0.3)
                + high_im3 * np.cos(2 * np.pi * (2 * HIGH - LOW) * time - 0.7))

    values = printed(two_tone_cli(two_tone_file(tmp_path / "two_tone.txt", output_of)))
    assert values["im3_low_dbm"] == pytest.approx(-60 if worse == "low" else -70, abs=1e-3)
    assert values["im3_high_dbm"] == pytest.approx(-70 if worse == "low" else -60, abs=1e-3)
    assert values["iip3_dbm"] == pytest.approx(-30 + (-10 + 60) / 2, abs=1e-3)


def test_two_tone_window_of_part_cycles_refused(tmp_path):
    path = two_tone_file(tmp_path / "two_tone.txt", lambda time, vin: polynomial(vin))
    result = two_tone_cli(path, "--window", "4e-9", "6e-9")
    assert result.returncode != 0
    assert "not a whole number" in result.stderr


def test_two_tone_unequal_tones_refused(tmp_path):
    time = np.arange(round(8e-9 / STEP) + 1) * STEP
    emf = emf_for(-30)
    source = emf * (np.cos(2 * np.pi * LOW * time) + 0.9 * np.cos(2 * np.pi * HIGH * time))
    path = write_waveforms(tmp_path / "two_tone.txt", time, polynomial(source / 2), source)
    result = two_tone_cli(path)
    assert result.returncode != 0
    assert "not one level" in result.stderr


def test_two_tone_missing_file_refused(tmp_path):
    result = two_tone_cli(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr


#---- record table -------------------------------------------------------------
VALUES_HEADER = "row,where,value,unit,netlist\n"
RUN = "signoff sim signoff/bigbandlna.toml tone model --corner tt,fast"


def table_cli(path):
    return run_cli("table", path, "--run", RUN)


@pytest.mark.parametrize("order", ["single_first", "pair_first"])
def test_table_pairs_rows_by_corner(tmp_path, order):
    single = ["tone_iip3,tt,-9.7478,dBm,schematic\n", "tone_iip3,fast,-9.5748,dBm,schematic\n"]
    pair = ["two_tone_iip3,fast,-10.4544,dBm,schematic\n", "two_tone_iip3,tt,-10.2139,dBm,schematic\n"]
    rows = single + pair if order == "single_first" else pair + single
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "gain,tt,16.1,dB,schematic\n" + "".join(rows))

    result = table_cli(path)
    assert result.returncode == 0, result.stderr
    assert RUN in result.stdout and "schematic" in result.stdout
    body = result.stdout.split(":header-rows: 1")[1]
    cells = [line.split("- ", 1)[1] for line in body.splitlines() if line.strip()]
    assert cells[4:] == ["tt", "-9.75", "-10.21", "-0.47", "fast", "-9.57", "-10.45", "-0.88"]


BAD_VALUES = {
    "empty":         "",
    "no_pair":       VALUES_HEADER + "tone_iip3,tt,-9.7,dBm,schematic\n",
    "corner_short":  VALUES_HEADER + "tone_iip3,tt,-9.7,dBm,schematic\n"
                                   + "tone_iip3,fast,-9.5,dBm,schematic\n"
                                   + "two_tone_iip3,tt,-10.2,dBm,schematic\n",
    "twice":         VALUES_HEADER + "tone_iip3,tt,-9.7,dBm,schematic\n"
                                   + "tone_iip3,tt,-9.6,dBm,schematic\n"
                                   + "two_tone_iip3,tt,-10.2,dBm,schematic\n",
    "letter":        VALUES_HEADER + "tone_iip3,tt,x,dBm,schematic\n"
                                   + "two_tone_iip3,tt,-10.2,dBm,schematic\n",
    "not_a_number":  VALUES_HEADER + "tone_iip3,tt,nan,dBm,schematic\n"
                                   + "two_tone_iip3,tt,-10.2,dBm,schematic\n",
    "short_line":    VALUES_HEADER + "tone_iip3,tt\n"
                                   + "two_tone_iip3,tt,-10.2,dBm,schematic\n",
    "two_netlists":  VALUES_HEADER + "tone_iip3,tt,-9.7,dBm,schematic\n"
                                   + "two_tone_iip3,tt,-10.2,dBm,extracted\n",
}


@pytest.mark.parametrize("case", BAD_VALUES)
def test_table_refuses_bad_values(tmp_path, case):
    path = tmp_path / "values.csv"
    path.write_text(BAD_VALUES[case])
    result = table_cli(path)
    assert result.returncode != 0
    assert "error" in result.stderr and result.stdout == ""


def test_table_refuses_missing_file(tmp_path):
    result = table_cli(tmp_path / "absent.csv")
    assert result.returncode != 0
    assert "no such file" in result.stderr
