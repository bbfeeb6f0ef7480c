# ==============================================================================
# test_model.py  Model parameters and the model bench's deck handling
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.iip3 import amplitude_to_dbm, fit_single_tone, quadrature_ratio, tone_gains
from measure.model import (envelope_coefficient, fit_envelope_step, input_p1db, instantaneous_a3,
                           load_division, nf_db_at, read_settle, s21_db_at, settle_constants,
                           settled_fraction, step_gain, thevenin_coefficients, write_parameters)

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

KT0 = 1.380649e-23 * 290.0


#---- helpers ------------------------------------------------------------------
def currents(t_en=5e-9, t_boost_end=60e-9, tau_rise=12e-9, tau_decay=6e-9, overshoot=0.2,
             delay=0.0, scale=(3e-3, 4e-3), step=20e-12, stop=200e-9):
    """Two stage currents whose product rises with tau_rise after en plus a
    delay, and then decays from 1 + overshoot with tau_decay after boost."""
    time = np.arange(0, stop + step / 2, step)
    rise = 1 - np.exp(-np.clip(time - t_en - delay, 0, None) / tau_rise)
    rise[time < t_en + delay] = 0
    excess = overshoot * np.exp(-np.clip(time - t_boost_end, 0, None) / tau_decay)
    product = np.where(time < t_boost_end, rise, 1 + excess)
    return time, scale[0] * product, scale[1] * np.ones_like(time)


def touchstone(path, rows):
    lines = ["! test", "# Hz S RI R 50"]
    for frequency, s21 in rows:
        lines.append(f"{frequency:.6e} 0.1 0 {s21.real:.9e} {s21.imag:.9e} 0.01 0 0.2 0")
    path.write_text("\n".join(lines) + "\n")
    return path


#---- fixture division ---------------------------------------------------------
def test_division_into_matched_load_is_half_at_low_frequency():
    assert load_division(1e3) == pytest.approx(0.5, rel=1e-9)


def test_division_at_18_ghz_includes_the_load_capacitance():
    wrc = 2 * math.pi * 18e9 * 50 * 50e-15
    assert load_division(18e9) == pytest.approx(1 / math.hypot(2, wrc), rel=1e-9)


def test_thevenin_coefficients_divide_both_terms():
    a1, a3 = thevenin_coefficients(5.0, -100.0, 1e3)
    assert (a1, a3) == (pytest.approx(10.0), pytest.approx(-200.0))


@pytest.mark.parametrize("b1", [0.0, -5.0, math.nan])
def test_thevenin_coefficients_refuse_unusable_gain(b1):
    with pytest.raises(MeasurementError):
        thevenin_coefficients(b1, -100.0, 18e9)


#---- single points ------------------------------------------------------------
def test_s21_at_a_frequency_between_points(tmp_path):
    path = touchstone(tmp_path / "a.s2p", [(17e9, 4 + 0j), (19e9, 8 + 0j)])
    expected = (20 * math.log10(4) + 20 * math.log10(8)) / 2
    assert s21_db_at(path, 18e9) == pytest.approx(expected, abs=1e-6)


def test_s21_takes_the_forward_term_not_the_reverse(tmp_path):
    path = touchstone(tmp_path / "a.s2p", [(17e9, 5 + 0j), (19e9, 5 + 0j)])
    assert s21_db_at(path, 18e9) == pytest.approx(20 * math.log10(5), abs=1e-6)


def test_s21_outside_the_sweep_fails(tmp_path):
    path = touchstone(tmp_path / "a.s2p", [(17e9, 4 + 0j), (19e9, 8 + 0j)])
    with pytest.raises(MeasurementError, match="outside"):
        s21_db_at(path, 20e9)


def test_s21_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        s21_db_at(tmp_path / "none.s2p", 18e9)


def test_noise_figure_at_a_point(tmp_path):
    path = tmp_path / "nf.txt"
    density = math.sqrt(4 * KT0 * 50)
    path.write_text("".join(f"{f:.6e} {density:.9e}\n" for f in (12e9, 18e9, 24e9)))
    assert nf_db_at(path, 18e9) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_figure_garbled_file_fails(tmp_path):
    path = tmp_path / "nf.txt"
    path.write_text("12e9 1e-9\n18e9 abc\n")
    with pytest.raises(MeasurementError):
        nf_db_at(path, 18e9)


#---- wake-up time constants ---------------------------------------------------
def test_rise_and_decay_constants_are_recovered():
    time, first, second = currents(tau_rise=12e-9, tau_decay=6e-9)
    tau_boost, tau_settle = settle_constants(time, first, second, 5e-9, 60e-9, 150e-9)
    assert tau_boost == pytest.approx(12e-9, rel=0.01)
    assert tau_settle == pytest.approx(6e-9, rel=0.02)


def test_constants_follow_their_own_inputs_not_each_other():
    time, first, second = currents(tau_rise=4e-9, tau_decay=15e-9)
    tau_boost, tau_settle = settle_constants(time, first, second, 5e-9, 60e-9, 150e-9)
    assert tau_boost == pytest.approx(4e-9, rel=0.01)
    assert tau_settle == pytest.approx(15e-9, rel=0.02)


def test_a_delay_adds_to_the_rise():
    time, first, second = currents(tau_rise=10e-9, delay=5e-9)
    tau_boost, _ = settle_constants(time, first, second, 5e-9, 60e-9, 150e-9)
    assert tau_boost == pytest.approx(15e-9, rel=0.01)


def test_stage_order_and_scale_do_not_matter():
    time, first, second = currents()
    forward = settle_constants(time, first, second, 5e-9, 60e-9, 150e-9)
    swapped = settle_constants(time, 2 * second, 0.5 * first, 5e-9, 60e-9, 150e-9)
    assert swapped == pytest.approx(forward, rel=1e-9)


def test_settled_at_boost_end_gives_the_rise_for_both():
    time, first, second = currents(tau_rise=3e-9, overshoot=0.0)
    tau_boost, tau_settle = settle_constants(time, first, second, 5e-9, 60e-9, 150e-9)
    assert tau_settle == tau_boost


def test_a_dip_after_boost_is_timed_from_its_deepest_point():
    time = np.linspace(0, 200e-9, 20001)
    first = np.where(time < 5e-9, 0.0, 1 - np.exp(-(time - 5e-9) / 3e-9))
    ramp = np.clip((time - 60e-9) / 10e-9, 0, 1)
    decay = np.exp(-np.clip(time - 70e-9, 0, None) / 25e-9)
    second = 1 - 0.02 * ramp * decay
    _, tau_settle = settle_constants(time, first, second, 5e-9, 60e-9, 190e-9)
    assert tau_settle == pytest.approx(25e-9, rel=0.02)


def test_a_product_that_never_rises_fails():
    time, first, second = currents(tau_rise=500e-9)
    with pytest.raises(MeasurementError, match="stays below"):
        settle_constants(time, first, second, 5e-9, 60e-9, 150e-9)


def test_times_out_of_order_fail():
    time, first, second = currents()
    with pytest.raises(MeasurementError, match="out of order"):
        settle_constants(time, first, second, 60e-9, 5e-9, 150e-9)


def test_negative_currents_fail():
    time, first, second = currents()
    with pytest.raises(MeasurementError, match="not positive"):
        settle_constants(time, -first, second, 5e-9, 60e-9, 150e-9)


def settle_file(path, time, en, boost, first, second):
    lines = ["time v(en) v(boost) i(l.xdut.xle1.l1) i(l.xdut.xle2.l1)"]
    lines += [f"{t:.9e} {a:.6e} {b:.6e} {c:.6e} {d:.6e}"
              for t, a, b, c, d in zip(time, en, boost, first, second)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_settle_finds_both_edges(tmp_path):
    time, first, second = currents(step=100e-12)
    en = np.where(time > 5.05e-9, 1.2, 0.0)
    boost = np.where((time > 5.05e-9) & (time < 60.05e-9), 1.2, 0.0)
    path = settle_file(tmp_path / "settle.txt", time, en, boost, first, second)
    _, t_en, t_boost_end, _, _ = read_settle(path)
    assert t_en == pytest.approx(5.05e-9, abs=1e-12)
    assert t_boost_end == pytest.approx(60.05e-9, abs=1e-12)


def test_read_settle_refuses_a_second_enable(tmp_path):
    time, first, second = currents(step=100e-12)
    en = np.where((time > 5e-9) & (time < 20e-9) | (time > 30e-9), 1.2, 0.0)
    boost = np.where((time > 5e-9) & (time < 60e-9), 1.2, 0.0)
    path = settle_file(tmp_path / "settle.txt", time, en, boost, first, second)
    with pytest.raises(MeasurementError, match="rising"):
        read_settle(path)


#---- envelope step ------------------------------------------------------------
CARRIER = 18e9
GRID    = 1 / (40 * CARRIER)
T_STEP  = 2e-9


def step_file(path, before, after, change=lambda delay: 0.0 * delay, a1=7.0, stop=8e-9):
    """A tone of amplitude before, then after from T_STEP, whose gain moves
    by the factor 1 + change(delay) after the step."""
    time = np.arange(round(stop / GRID) + 1) * GRID
    delay = time - T_STEP
    amplitude = np.where(delay < 0, before, after)
    source = 2 * amplitude * np.sin(2 * np.pi * CARRIER * time)
    factor = np.where(delay < 0, 1.0, 1 + change(np.clip(delay, 0, None)))
    output = a1 * amplitude * np.imag(factor * np.exp(2j * np.pi * CARRIER * time))
    lines = ["time v(rfout) v(rf_src)"]
    lines += [f"{t:.12e} {output[k]:.12e} {source[k]:.12e}" for k, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return path


def envelope(c0=-0.006 - 0.003j, fast=(-0.0012 - 0.001j, 0.3e-9), slow=(0.0016 + 0.0004j, 4e-9)):
    return lambda delay: c0 + sum(c * (1 - np.exp(-delay / tau)) for c, tau in (fast, slow))


def test_step_gain_divides_out_the_reference(tmp_path):
    path = step_file(tmp_path / "big.txt", 0.0025, 0.0079,
                     envelope(c0=-0.006, fast=(0, 1e-9), slow=(0, 4e-9)))
    reference = step_file(tmp_path / "small.txt", 0.000079, 0.00025)
    delay, relative, before, after = step_gain(path, reference, CARRIER, T_STEP)
    assert (before, after) == (pytest.approx(0.0025, rel=1e-3), pytest.approx(0.0079, rel=1e-3))
    assert delay[0] == pytest.approx(0.5 / CARRIER, rel=1e-6)
    assert np.abs(relative) == pytest.approx(np.full(relative.size, 0.994), rel=1e-6)


@pytest.mark.parametrize("fast_tau, slow_tau", [(0.3e-9, 4e-9), (0.6e-9, 8e-9), (1e-9, 5e-9)])
def test_envelope_step_fit_recovers_its_terms(tmp_path, fast_tau, slow_tau):
    fast, slow = (-0.0012 - 0.001j, fast_tau), (0.0016 + 0.0004j, slow_tau)
    path = step_file(tmp_path / "big.txt", 0.0025, 0.0079, envelope(fast=fast, slow=slow))
    reference = step_file(tmp_path / "small.txt", 0.000079, 0.00025)
    delay, relative, _, _ = step_gain(path, reference, CARRIER, T_STEP)
    c0, (c_fast, tau_fast), (c_slow, tau_slow) = fit_envelope_step(delay, relative, 0.25e-9, 6e-9)
    assert tau_fast == pytest.approx(fast_tau, rel=0.15)
    assert tau_slow == pytest.approx(slow_tau, rel=0.15)
    assert c0 == pytest.approx(-0.006 - 0.003j, abs=1.5e-4)
    assert c_fast == pytest.approx(fast[0], abs=1.5e-4)
    assert c_slow == pytest.approx(slow[0], abs=2e-4)


def test_a_falling_step_is_refused(tmp_path):
    path = step_file(tmp_path / "big.txt", 0.0079, 0.0025)
    reference = step_file(tmp_path / "small.txt", 0.00025, 0.000079)
    with pytest.raises(MeasurementError, match="does not step up"):
        step_gain(path, reference, CARRIER, T_STEP)


def test_a_step_off_the_grid_is_refused(tmp_path):
    path = step_file(tmp_path / "big.txt", 0.0025, 0.0079)
    with pytest.raises(MeasurementError, match="time grid"):
        step_gain(path, path, CARRIER, T_STEP + GRID / 3)


def test_envelope_fit_needs_ten_cycles():
    delay = np.arange(5) * 1e-10
    with pytest.raises(MeasurementError, match="ten cycles"):
        fit_envelope_step(delay, np.ones(5), 0, 1e-9)


def test_envelope_coefficient_of_a_known_step():
    a_envelope = envelope_coefficient(0.0016, 14.0, 0.0025, 0.0079)
    assert a_envelope * (0.0079 ** 2 - 0.0025 ** 2) / (2 * 14.0) == pytest.approx(0.0016)
    rotated = envelope_coefficient(0.0016 - 0.0008j, 14.0, 0.0025, 0.0079)
    assert rotated.imag == pytest.approx(-a_envelope / 2)
    with pytest.raises(MeasurementError):
        envelope_coefficient(0.0016, 14.0, 0.0079, 0.0025)


def test_settled_fraction_limits():
    assert settled_fraction(1e-12, 1e-9, 2e-9) == pytest.approx(1.0)
    assert settled_fraction(1e-6, 1e-9, 2e-9) == pytest.approx(1.5e-3, rel=1e-2)
    assert settled_fraction(1e-9, 0, 1e-9) == pytest.approx(math.exp(-1))


def test_instantaneous_a3_takes_out_the_settled_envelope():
    assert instantaneous_a3(-1700.0, 0.0, 3e-9, (1e-9, 2e-9)) == -1700.0
    fraction = settled_fraction(3e-9, 1e-9, 2e-9)
    assert instantaneous_a3(-1700.0, 800.0, 3e-9, (1e-9, 2e-9)) == \
        pytest.approx(-1700.0 - 2 / 3 * 800.0 * fraction)


#---- compiled model against the fit ------------------------------------------
# tests/cases/model_tone.sp drives the compiled model with a1 = 14, a3 = -1900,
# a3_quadrature = -950, a fast envelope term of 800 - 300j over 3 ns and a
# slow one of 400 + 100j over 20 ns, like the single-tone bench. The bench's
# fit must read back both cubic parts once the settled envelope is taken out.
def test_compiled_model_reads_back_through_the_fit(tmp_path):
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "bigbandlna.va"),
                               "-o", str(tmp_path / "model.osdi")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    shutil.copy(CASES / "model_tone.sp", tmp_path / "deck.sp")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    paths = [tmp_path / f"tone_{number}.txt" for number in (1, 2, 3)]
    vin, gain = tone_gains(paths, CARRIER, 1e-9, 2e-9)
    b1, b3 = fit_single_tone(vin, vin * np.abs(gain))
    a1, a3 = thevenin_coefficients(b1, b3, CARRIER)
    a3_quadrature = a1 * quadrature_ratio(vin, gain)
    assert a1 == pytest.approx(14, rel=0.005)
    for coefficient, tau in ((800 - 300j, 3e-9), (400 + 100j, 20e-9)):
        a3 = instantaneous_a3(a3, coefficient.real, tau, (1e-9, 2e-9))
        a3_quadrature = instantaneous_a3(a3_quadrature, coefficient.imag, tau, (1e-9, 2e-9))
    assert a3 == pytest.approx(-1900, rel=0.02)
    assert a3_quadrature == pytest.approx(-950, rel=0.03)


#---- compression --------------------------------------------------------------
def cubic_curve(a1=10.0, a3=-200.0):
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.arange(-40, 0.1, 0.5) / 10))
    output = a1 * amplitude + 0.75 * a3 * amplitude ** 3
    pin = amplitude_to_dbm(amplitude)
    return pin, amplitude_to_dbm(np.abs(output)) - pin


def test_p1db_of_a_cubic_is_its_closed_form():
    pin, gain = cubic_curve()
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * 10 / 200)
    expected = float(amplitude_to_dbm(amplitude))
    assert input_p1db(pin, gain) == pytest.approx(expected, abs=0.05)


def test_p1db_moves_with_the_third_order_term():
    pin, gain = cubic_curve(a3=-800.0)
    assert input_p1db(pin, gain) == pytest.approx(input_p1db(*cubic_curve()) - 6.02, abs=0.05)


def test_p1db_of_a_linear_gain_fails():
    pin = np.arange(-40, 0.1, 1.0)
    with pytest.raises(MeasurementError, match="not 1 dB"):
        input_p1db(pin, np.full_like(pin, 15.0))


def test_p1db_needs_rising_input():
    pin, gain = cubic_curve()
    with pytest.raises(MeasurementError):
        input_p1db(pin[::-1], gain[::-1])


#---- parameter file -----------------------------------------------------------
def test_parameters_are_written_in_order(tmp_path):
    write_parameters(tmp_path / "p.csv", {"a1": (14.2, "V/V"), "a3": (-1718.0, "1/V^2")})
    assert (tmp_path / "p.csv").read_text().splitlines() == \
        ["name,value,unit", "a1,14.2,V/V", "a3,-1718,1/V^2"]


def test_a_non_finite_parameter_fails(tmp_path):
    with pytest.raises(MeasurementError):
        write_parameters(tmp_path / "p.csv", {"a1": (math.inf, "V/V")})


#---- model bench decks --------------------------------------------------------
def test_flatten_inlines_benches_and_drops_circuit_includes():
    lines = bench.flatten(ROOT / "benches" / "tone.sp", [])
    assert not any("circuit/bigbandlna.sp" in line for line in lines)
    assert any(line.startswith("Vdd ") for line in lines)
    assert any(line.startswith("Ven ") for line in lines)


def test_flatten_keeps_a_run_folder_include_and_substitutes():
    lines = bench.flatten(ROOT / "benches" / "model_check.sp",
                          [(r"^\.param flow\s*=.*$", ".param flow  = 11.75e9")])
    assert ".include model_card.spice" in lines
    assert ".param flow  = 11.75e9" in lines


def test_printed_needs_exactly_one_line():
    assert bench.printed("x = 1\nmodel_nf_db = 2.5e+00\n", "model_nf_db", "deck") == 2.5
    with pytest.raises(bench.BenchError):
        bench.printed("model_nf_db = 1\nmodel_nf_db = 2\n", "model_nf_db", "deck")
    with pytest.raises(bench.BenchError):
        bench.printed("nothing\n", "model_nf_db", "deck")


#---- model records ------------------------------------------------------------
import records  # noqa: E402


def parameter_files(run, frequencies, iip3):
    for frequency in frequencies:
        for corner in records.CORNERS:
            folder = records.bench_folder(run, frequency) / corner
            folder.mkdir(parents=True)
            (folder / "model_parameters.csv").write_text(
                f"name,value,unit\na1,14,V/V\niip3_dbm,{iip3[corner] + frequency / 100},dBm\n")


def test_band_table_takes_each_corner_and_frequency(tmp_path):
    iip3 = {"tt": -9.5, "slow": -9.8, "slow_cold": -10.9, "fast": -9.1}
    parameter_files(tmp_path, [12, 18], iip3)
    header, rows = records.band(tmp_path, [12, 18])
    assert header == ["corner", "freq_ghz", "iip3_dbm"]
    assert ["slow_cold", "18", "-10.72"] in rows
    assert ["fast", "12", "-8.98"] in rows
    assert len(rows) == 8


def test_band_table_fails_on_a_missing_frequency(tmp_path):
    parameter_files(tmp_path, [18], {"tt": 0, "slow": 0, "slow_cold": 0, "fast": 0})
    with pytest.raises(MeasurementError, match="no such file"):
        records.band(tmp_path, [12, 18])
