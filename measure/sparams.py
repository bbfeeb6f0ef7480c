# ==============================================================================
# sparams.py  Gain, match and stability from a Touchstone file
# ==============================================================================
"""Two-port figures from the Touchstone file of the sp bench.

ngspice writes the file with `wrs2p` after `let Rbase = 50`. Run as
`python3 -m measure.sparams FILE` to print the bench's figures.
"""

import argparse
import sys
import warnings

import numpy as np
import skrf

from measure.common import MeasurementError, check_sweep, in_band, print_figures

#---- bands --------------------------------------------------------------------
BAND_MIN       = 12e9      # Hz, gain and match
BAND_MAX       = 24e9
STABILITY_MIN  = 0.1e9     # Hz, K and B1
STABILITY_MAX  = 100e9
REFERENCE_OHMS = 50.0


#---- reading ------------------------------------------------------------------
def read_touchstone(path):
    """Frequencies in Hz and S-matrices (n, 2, 2) of a 50 ohm two-port file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except Exception as error:
        raise MeasurementError(
            f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})"
        ) from None

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if network.f.size == 0:
        raise MeasurementError(f"{path}: no data rows")

    # Touchstone starts a noise-parameter block where the frequency stops
    # rising, so a shuffled sweep would otherwise lose its later rows.
    if network.noisy:
        raise MeasurementError(f"{path}: frequency falls back (noise block or unsorted rows)")
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(network.f)):
        raise MeasurementError(f"{path}: non-finite values")
    if not np.allclose(network.z0, REFERENCE_OHMS):
        raise MeasurementError(
            f"{path}: reference {network.z0.flat[0]} ohm, expected {REFERENCE_OHMS:g}")
    return network.f.copy(), network.s.copy()


#---- stability ----------------------------------------------------------------
def determinant(s):
    s = np.asarray(s, dtype=complex)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    """Rollett K of S-matrices (..., 2, 2); +inf or -inf where S12 S21 = 0."""
    s = np.asarray(s, dtype=complex)
    numerator = (1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2
                 + abs(determinant(s)) ** 2)
    denominator = 2 * abs(s[..., 0, 1] * s[..., 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / denominator
    return np.where(denominator == 0, np.where(numerator > 0, np.inf, -np.inf), k)


def stability_b1(s):
    """B1 = 1 + |S11|^2 - |S22|^2 - |det S|^2.

    The thesis "Ultra-Wideband LNA Designs in Advanced SiGe BiCMOS
    Technology" prints a factor 2 on |det S|^2 in its equation 28. The
    usual form without it is used here.
    """
    s = np.asarray(s, dtype=complex)
    return (1 + abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2
            - abs(determinant(s)) ** 2)


def db20(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs(np.asarray(values)))


#---- figures ------------------------------------------------------------------
def figures(path):
    """The sp bench's figures, in print order."""
    frequency, s = read_touchstone(path)
    check_sweep(frequency, BAND_MIN, BAND_MAX, path)
    check_sweep(frequency, STABILITY_MIN, STABILITY_MAX, path)

    s21_db = in_band(frequency, db20(s[:, 1, 0]), BAND_MIN, BAND_MAX)
    s11_db = in_band(frequency, db20(s[:, 0, 0]), BAND_MIN, BAND_MAX)

    # Stability is judged on the sweep's own points, without interpolation.
    whole = (frequency >= STABILITY_MIN * (1 - 1e-6)) & (frequency <= STABILITY_MAX * (1 + 1e-6))

    return {
        "s21_min_db":  float(s21_db.min()),
        "s11_max_db":  float(s11_db.max()),
        "flatness_db": float(s21_db.max() - s21_db.min()),
        "k_min":       float(rollett_k(s[whole]).min()),
        "b_min":       float(stability_b1(s[whole]).min()),
    }


#---- command line -------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sparams",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("file", help="two-port Touchstone file, 50 ohm")
    arguments = parser.parse_args(argv)

    return print_figures("measure.sparams", lambda: figures(arguments.file))


if __name__ == "__main__":
    sys.exit(main())
