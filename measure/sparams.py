# ==============================================================================
# sparams.py  Gain, match, balance and stability from sp benches
# ==============================================================================
"""Two-port and balun figures from the S-parameters of the sp benches.

The single-ended bench writes a Touchstone file with `wrs2p` after
`let Rbase = 50`. Run as `python3 -m measure.sparams FILE` to print its
figures.

The balun bench has three 50 ohm ports (rfin, rfoutp, rfoutn) and writes

    set wr_singlescale
    set wr_vecnames
    wrdata FILE S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

Run as `python3 -m measure.sparams --three-port FILE --touchstone OUT.s3p`.
The S-parameters are written to OUT.s3p and the figures are computed from
that file as scikit-rf reads it back.

The low-gain benches simulate both modes and give the high-gain file with
--high (a two-port Touchstone file, or with --three-port a wrdata file and
--high-touchstone OUT.s3p). The figures are those of the low-gain file, and
gain_step_db is the high-gain minus the low-gain transmission at 18 GHz
(S21, or S_ds21 of the balun).
"""

import argparse
import sys
import warnings

import numpy as np
import skrf

from measure.common import MeasurementError, check_sweep, in_band, numeric_rows, print_figures, read_fields

#---- bands --------------------------------------------------------------------
BAND_MIN       = 12e9      # Hz, gain and match
BAND_MAX       = 24e9
STABILITY_MIN  = 0.1e9     # Hz, K and B1
STABILITY_MAX  = 100e9
REFERENCE_OHMS = 50.0

STEP_FREQUENCY = 18e9      # Hz, gain step between the modes

#---- balun output -------------------------------------------------------------
DIFFERENTIAL_OHMS = 100.0    # mixed-mode references
COMMON_OHMS       = 25.0

# wrdata prints the real and the imaginary part under the same name
THREE_PORT_COLUMNS = ["frequency"] + [
    f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3) for _ in range(2)]


#---- reading ------------------------------------------------------------------
def read_touchstone(path):
    """Frequencies in Hz and S-matrices (n, 2, 2) of a 50 ohm two-port file."""
    network = read_network(path, 2)
    return network.f.copy(), network.s.copy()


def read_network(path, ports):
    """skrf.Network of a 50 ohm Touchstone file with the given port count."""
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

    if network.nports != ports:
        raise MeasurementError(f"{path}: {network.nports} ports, expected {ports}")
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
    return network


def read_three_port(path):
    """Frequencies in Hz and S-matrices (n, 3, 3) of the balun bench's wrdata file."""
    lines = read_fields(path)

    if not lines or lines[0] != THREE_PORT_COLUMNS:
        raise MeasurementError(
            f"{path}: header is not 'frequency S_1_1 S_1_1 ... S_3_3 S_3_3' "
            "(set wr_vecnames and wr_singlescale)")
    if len(lines) == 1:
        raise MeasurementError(f"{path}: no data rows")

    data = numeric_rows(lines[1:], len(THREE_PORT_COLUMNS), path)
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 3, 3)
    return data[:, 0], s


#---- writing ------------------------------------------------------------------
def write_s3p(path, frequency, s):
    """Touchstone v1 three-port file, one matrix row a line."""
    lines = ["! S-parameters of rfin, rfoutp and rfoutn",
             f"# Hz S RI R {REFERENCE_OHMS:g}"]
    for point, matrix in zip(frequency, s):
        lead = f"{point:.12e}"
        for row in matrix:
            pairs = " ".join(f"{value.real: .12e} {value.imag: .12e}" for value in row)
            lines.append(f"{lead:<18} {pairs}")
            lead = ""
    try:
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be written ({error})") from None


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


#---- balun --------------------------------------------------------------------
def mixed_mode(network):
    """S-matrices (n, 3, 3) of rfin, differential and common-mode output.

    se2gmm pairs the first two ports and takes the first of them as the
    positive one (differential voltage V_p - V_n), so rfoutp is placed
    first and S_ds21 = (S21 - S31) / sqrt(2) with a positive sign. The
    figures use magnitudes only.
    """
    mixed = network.copy()

    # rfoutp, rfoutn, rfin
    mixed.renumber([0, 1, 2], [2, 0, 1])
    mixed.se2gmm(p=1, z0_mm=np.array([DIFFERENTIAL_OHMS, COMMON_OHMS]))

    # rfin, differential, common mode
    mixed.renumber([0, 1, 2], [1, 2, 0])
    return mixed.s


def two_port(s, output):
    """Input and one output of S-matrices (n, 3, 3), the third port loaded."""
    ports = [0, output]
    return s[:, ports][:, :, ports]


def band_points(frequency):
    """Slice of the band's points and the nearest one beyond each edge."""
    first = np.searchsorted(frequency, BAND_MIN, side="right") - 1
    last = np.searchsorted(frequency, BAND_MAX, side="left")
    return slice(first, last + 1)


def balun_figures(raw, touchstone):
    """The balun bench's figures, in print order."""
    if not str(touchstone).lower().endswith(".s3p"):
        raise MeasurementError(f"{touchstone}: a three-port Touchstone file must end in .s3p")

    frequency, s = read_three_port(raw)
    check_sweep(frequency, BAND_MIN, BAND_MAX, raw)
    check_sweep(frequency, STABILITY_MIN, STABILITY_MAX, raw)
    write_s3p(touchstone, frequency, s)

    # judged from the file as written
    network = read_network(touchstone, 3)
    frequency, s = network.f, network.s
    check_sweep(frequency, STABILITY_MIN, STABILITY_MAX, touchstone)
    mixed = mixed_mode(network)

    # band
    band = band_points(frequency)
    inside = frequency[band]
    ds21_db = in_band(inside, db20(mixed[band, 1, 0]), BAND_MIN, BAND_MAX)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = s[band, 1, 0] / s[band, 2, 0]
    amplitude_db = in_band(inside, db20(ratio), BAND_MIN, BAND_MAX)

    # Unwrap before the edges are interpolated, because a deviation
    # that crosses +-180 deg between two points would read as 0 at the edge.
    phase_deg = in_band(inside, np.degrees(np.unwrap(np.angle(-ratio))), BAND_MIN, BAND_MAX)
    phase_deg = (phase_deg + 180) % 360 - 180
    if not (np.all(np.isfinite(amplitude_db)) and np.all(np.isfinite(phase_deg))):
        raise MeasurementError(f"{touchstone}: no transmission to an output in band")

    reflection_db = [in_band(inside, db20(s[band, port, port]), BAND_MIN, BAND_MAX)
                     for port in range(3)]

    # Stability is judged on the sweep's own points, without interpolation.
    whole = (frequency >= STABILITY_MIN * (1 - 1e-6)) & (frequency <= STABILITY_MAX * (1 + 1e-6))
    differential = mixed[whole, :2, :2]
    positive = two_port(s[whole], 1)
    negative = two_port(s[whole], 2)

    return {
        "s_ds21_min_db":          float(ds21_db.min()),
        "s_ds21_flatness_db":     float(ds21_db.max() - ds21_db.min()),
        "amplitude_imbalance_db": float(abs(amplitude_db).max()),
        "phase_imbalance_deg":    float(abs(phase_deg).max()),
        "s11_max_db":             float(reflection_db[0].max()),
        "s22_max_db":             float(reflection_db[1].max()),
        "s33_max_db":             float(reflection_db[2].max()),
        "k_min":                  float(rollett_k(differential).min()),
        "b_min":                  float(stability_b1(differential).min()),
        "k_p_min":                float(rollett_k(positive).min()),
        "b_p_min":                float(stability_b1(positive).min()),
        "k_n_min":                float(rollett_k(negative).min()),
        "b_n_min":                float(stability_b1(negative).min()),
    }


#---- gain step ----------------------------------------------------------------
def at_step_frequency(frequency, transmission_db, path):
    """Transmission in dB at 18 GHz, on the straight line between points."""
    check_sweep(frequency, STEP_FREQUENCY, STEP_FREQUENCY, path)
    return float(np.interp(STEP_FREQUENCY, frequency, transmission_db))


def two_port_s21_db(path):
    frequency, s = read_touchstone(path)
    return at_step_frequency(frequency, db20(s[:, 1, 0]), path)


def balun_ds21_db(touchstone):
    network = read_network(touchstone, 3)
    return at_step_frequency(network.f, db20(mixed_mode(network)[:, 1, 0]), touchstone)


def with_step(values, high_db, low_db):
    values = dict(values)
    values["gain_step_db"] = high_db - low_db
    return values


#---- command line -------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sparams",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("file", nargs="?", help="two-port Touchstone file, 50 ohm")
    parser.add_argument("--three-port", metavar="RAW",
                        help="wrdata file of the balun bench's three-port")
    parser.add_argument("--touchstone", metavar="OUT",
                        help="three-port Touchstone file written from RAW (.s3p)")
    parser.add_argument("--high", metavar="HIGH",
                        help="the same bench's high-gain file; FILE or RAW is then the low-gain one")
    parser.add_argument("--high-touchstone", metavar="OUT",
                        help="three-port Touchstone file written from the high-gain RAW (.s3p)")
    arguments = parser.parse_args(argv)

    if arguments.three_port is None:
        if arguments.file is None or arguments.touchstone is not None:
            parser.error("give either FILE or --three-port RAW --touchstone OUT")
        if arguments.high_touchstone is not None:
            parser.error("--high-touchstone goes with --three-port")
        if arguments.high is None:
            return print_figures("measure.sparams", lambda: figures(arguments.file))
        return print_figures("measure.sparams", lambda: with_step(
            figures(arguments.file), two_port_s21_db(arguments.high), two_port_s21_db(arguments.file)))

    if arguments.file is not None or arguments.touchstone is None:
        parser.error("give either FILE or --three-port RAW --touchstone OUT")
    if (arguments.high is None) != (arguments.high_touchstone is None):
        parser.error("give --high RAW and --high-touchstone OUT together")
    if arguments.high is None:
        return print_figures("measure.sparams", lambda: balun_figures(
            arguments.three_port, arguments.touchstone))

    def low_and_step():
        # The high-gain file is written and checked like the low-gain one.
        balun_figures(arguments.high, arguments.high_touchstone)
        low = balun_figures(arguments.three_port, arguments.touchstone)
        return with_step(low, balun_ds21_db(arguments.high_touchstone), balun_ds21_db(arguments.touchstone))
    return print_figures("measure.sparams", low_and_step)


if __name__ == "__main__":
    sys.exit(main())
