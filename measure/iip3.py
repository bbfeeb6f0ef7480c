# ==============================================================================
# iip3.py  Third-order intercept from one or two tones
# ==============================================================================
"""IIP3 from a single-tone sweep or from two-tone products.

Amplitudes are peak volts at a 50 ohm port, so a tone of amplitude A
carries A^2 / (2 * 50) watts. The amplifier is taken as the memoryless
polynomial vout = a1 vin + a3 vin^3.
"""

import math

import numpy as np

from measure.common import MeasurementError

PORT_OHMS = 50.0


def amplitude_to_dbm(amplitude, ohms=PORT_OHMS):
    amplitude = np.asarray(amplitude, dtype=float)
    return 10 * np.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


#---- single tone --------------------------------------------------------------
def fit_single_tone(input_amplitude, output_amplitude):
    """a1 and a3 fitted to fundamental amplitudes at several input levels.

    The fundamental of a1 vin + a3 vin^3 driven by A cos(wt) is
    a1 A + (3/4) a3 A^3, so the fit carries the 3/4 and returns the
    polynomial's own a3. Output amplitudes are magnitudes, so a1 > 0.
    """
    vin = np.asarray(input_amplitude, dtype=float)
    vout = np.asarray(output_amplitude, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise MeasurementError("input and output amplitudes must be equal-length lists")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasurementError("non-finite amplitude")
    if np.any(vin <= 0) or np.unique(vin).size < 3:
        raise MeasurementError("need at least three distinct positive input levels")

    basis = np.column_stack([vin, 0.75 * vin ** 3])
    (a1, a3), *_ = np.linalg.lstsq(basis, vout, rcond=None)
    return float(a1), float(a3)


def iip3_dbm(a1, a3, ohms=PORT_OHMS):
    """IIP3 in dBm of vout = a1 vin + a3 vin^3; +inf for a3 = 0."""
    if a3 == 0:
        return math.inf
    return float(amplitude_to_dbm(math.sqrt(4 / 3 * abs(a1 / a3)), ohms))


#---- two tones ----------------------------------------------------------------
def two_tone_iip3_dbm(pin_dbm, pfund_dbm, pim3_dbm):
    """IIP3 in dBm from the input power of one tone and output powers.

    pfund_dbm and pim3_dbm may each hold the lower and the upper side
    (f1 with 2f1 - f2, f2 with 2f2 - f1). Each side gives
    pin + (pfund - pim3) / 2 and the lower result is returned.
    """
    pin = float(pin_dbm)
    pfund = np.atleast_1d(np.asarray(pfund_dbm, dtype=float))
    pim3 = np.atleast_1d(np.asarray(pim3_dbm, dtype=float))
    if pfund.shape != pim3.shape or pfund.ndim != 1:
        raise MeasurementError("fundamental and IM3 powers must pair up side by side")
    if not (math.isfinite(pin) and np.all(np.isfinite(pfund)) and np.all(np.isfinite(pim3))):
        raise MeasurementError("non-finite power")
    return float(np.min(pin + (pfund - pim3) / 2))
