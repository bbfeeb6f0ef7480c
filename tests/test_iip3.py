# ==============================================================================
# test_iip3.py  IIP3 from synthetic one-tone and two-tone data
# ==============================================================================

import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.iip3 import amplitude_to_dbm, fit_single_tone, iip3_dbm, two_tone_iip3_dbm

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
