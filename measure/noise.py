# ==============================================================================
# noise.py  Noise figure from the input-referred noise of .noise
# ==============================================================================
"""Noise figure from ngspice's input-referred noise spectrum.

The nf bench runs `.noise v(out) vsrc` with a noiseless source resistor
and a noiseless load, so every noise source left is the amplifier's own,
and writes the spectrum with

    wrdata FILE noise1.inoise_spectrum

which gives two columns, frequency in Hz and inoise_spectrum in
V/sqrt(Hz). The plot must be named, because after `run` the current plot
is noise2 (the totals) and a bare vector name writes nothing. A header
line of vector names (`set wr_vecnames`) may come first. Any other layout
is refused, because wrdata repeats the frequency column for every further
vector and the columns would be ambiguous.

Run as `python3 -m measure.noise FILE [--fmin 12e9 --fmax 24e9 --rs 50]`.
"""

import argparse
import sys

import numpy as np

from measure.common import MeasurementError, check_sweep, in_band, numeric_rows, print_figures, read_fields

BOLTZMANN = 1.380649e-23    # J/K, exact in the SI
T0        = 290.0           # K, reference temperature of the noise figure


def noise_figure_db(inoise, rs=50.0):
    """NF in dB from input-referred noise (V/sqrt(Hz)) of a source of rs ohm."""
    inoise = np.asarray(inoise, dtype=float)
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * rs))


def read_spectrum(path):
    """Frequency and inoise_spectrum columns of a wrdata file."""
    lines = read_fields(path)

    if lines and lines[0][0] == "frequency":
        names = lines[0]
        if len(names) != 2 or names[1].split(".")[-1] != "inoise_spectrum":
            raise MeasurementError(
                f"{path}: columns {' '.join(lines[0])}, expected frequency inoise_spectrum")
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: no data rows")

    data = numeric_rows(lines, 2, path)
    if np.any(data[:, 1] < 0):
        raise MeasurementError(f"{path}: negative noise density")
    return data[:, 0], data[:, 1]


def figures(path, fmin=12e9, fmax=24e9, rs=50.0):
    """The nf bench's figures, in print order."""
    frequency, inoise = read_spectrum(path)
    check_sweep(frequency, fmin, fmax, path)
    nf_db = in_band(frequency, noise_figure_db(inoise, rs), fmin, fmax)
    return {
        "nf_max_db": float(nf_db.max()),
        "nf_min_db": float(nf_db.min()),
    }


#---- command line -------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of frequency and inoise_spectrum")
    parser.add_argument("--fmin", type=float, default=12e9, help="band start, Hz")
    parser.add_argument("--fmax", type=float, default=24e9, help="band end, Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    arguments = parser.parse_args(argv)

    if not 0 < arguments.fmin < arguments.fmax or arguments.rs <= 0:
        print("measure.noise: error: need 0 < fmin < fmax and rs > 0", file=sys.stderr)
        return 2

    return print_figures("measure.noise", lambda: figures(
        arguments.file, arguments.fmin, arguments.fmax, arguments.rs))


if __name__ == "__main__":
    sys.exit(main())
