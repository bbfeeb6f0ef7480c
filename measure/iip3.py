# ==============================================================================
# iip3.py  Third-order intercept from one or two tones
# ==============================================================================
"""IIP3 from a single-tone sweep or from two-tone products.

Amplitudes are peak volts at a 50 ohm port, so a tone of amplitude A
carries A^2 / (2 * 50) watts. The amplifier is taken as the memoryless
polynomial vout = a1 vin + a3 vin^3.

The benches write waveforms with `wrdata` on a uniform grid, one file a
run, and the amplitudes are taken from them by a DFT over a window of
whole cycles. Run as

    python3 -m measure.iip3 tone --frequency F --window START STOP FILE...
    python3 -m measure.iip3 two-tone --tones F1 F2 --window START STOP FILE

The table command puts both IIP3 rows of a signoff values.csv side by
side for the records.
"""

import argparse
import math
import sys

import numpy as np

from measure.common import MeasurementError, print_figures, read_values, read_fields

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


#---- waveforms ----------------------------------------------------------------
def read_waveforms(path, names):
    """Time and the named columns of a wrdata file.

    The decks write with `set wr_singlescale` and `set wr_vecnames`, so
    the first line names the columns and time is the only scale.
    """
    lines = read_fields(path)

    if not lines or lines[0][0] != "time":
        raise MeasurementError(f"{path}: no header line starting with time")
    header, rows = lines[0], lines[1:]
    for name in names:
        if header.count(name) != 1:
            raise MeasurementError(f"{path}: columns {' '.join(header)}, expected one {name}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")

    for number, fields in enumerate(rows, start=1):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: data row {number} has {len(fields)} columns, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a data row is not numeric") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")

    time = data[:, 0]
    step = np.diff(time)
    if not np.all(step > 0):
        raise MeasurementError(f"{path}: time is not strictly rising")

    # Times printed to nine digits jitter the steps by parts in 1e5.
    if np.ptp(step) > 1e-4 * step.mean():
        raise MeasurementError(f"{path}: time steps are not uniform (set option interp)")
    return time, {name: data[:, header.index(name)] for name in names}


def window_slice(time, start, stop, frequencies, source):
    """Samples of [start, stop), which must hold whole cycles of every frequency."""
    step = (time[-1] - time[0]) / (time.size - 1)
    length = stop - start
    if not length > 0:
        raise MeasurementError(f"{source}: window {start:.6g} to {stop:.6g} s is empty")
    for frequency in frequencies:
        cycles = length * frequency
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
            raise MeasurementError(
                f"{source}: window of {length:.6g} s holds {cycles:.6g} cycles "
                f"of {frequency:.6g} Hz, not a whole number")
        if frequency * step > 1 / 20:
            raise MeasurementError(
                f"{source}: {1 / (frequency * step):.3g} points a cycle of "
                f"{frequency:.6g} Hz, fewer than 20")

    first = (start - time[0]) / step
    count = length / step
    if abs(first - round(first)) > 1e-3 or abs(count - round(count)) > 1e-3:
        raise MeasurementError(f"{source}: window edges are not on the time grid")
    first, count = round(first), round(count)
    if first < 0 or first + count > time.size:
        raise MeasurementError(
            f"{source}: window {start:.6g} to {stop:.6g} s is outside "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    return slice(first, first + count)


def phasor(time, values, frequency):
    """Complex peak amplitude at frequency, by a DFT over whole cycles."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


#---- single-tone bench --------------------------------------------------------
def tone_gains(paths, frequency, start, stop, output="v(rfout)", source="v(rf_src)"):
    """Available input amplitude and complex gain of each file, rising by input.

    The input is half the source EMF's fundamental on the same time grid
    as the output, so the grid's interpolation loss k drops out of the
    gain. It still raises |a3| by 1 / k^2, about 0.5 % (0.02 dB of IIP3)
    at 40 points a cycle. The gain's phase is taken against the source.
    """
    if len(paths) < 3:
        raise MeasurementError(f"{len(paths)} input levels, at least three are needed")

    levels = []
    for path in paths:
        time, columns = read_waveforms(path, [output, source])
        inside = window_slice(time, start, stop, [frequency], path)
        emf = phasor(time[inside], columns[source][inside], frequency)
        out = phasor(time[inside], columns[output][inside], frequency)
        if not abs(emf) > 0:
            raise MeasurementError(f"{path}: no source tone at {frequency:.6g} Hz")
        levels.append((abs(emf) / 2, out / (emf / 2)))

    levels.sort(key=lambda level: level[0])
    vin = np.array([level[0] for level in levels])
    gain = np.array([level[1] for level in levels])

    # A deck whose level did not change writes equal files.
    spacing_db = np.diff(amplitude_to_dbm(vin))
    if np.any(spacing_db < 0.1):
        raise MeasurementError("two files hold the same input level")
    return vin, gain


def tone_levels(paths, frequency, start, stop, output="v(rfout)", source="v(rf_src)"):
    """Available input and output amplitudes of each file, rising by input."""
    vin, gain = tone_gains(paths, frequency, start, stop, output, source)
    return vin, vin * np.abs(gain)


def quadrature_ratio(input_amplitude, gain):
    """Imaginary part of b3 / b1 in the complex fit gain = b1 + (3/4) b3 vin^2.

    The magnitude fit sees only the part of the cubic in phase with the
    linear gain. The quadrature part (AM-PM) adds to the two-tone products.
    """
    vin = np.asarray(input_amplitude, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if vin.ndim != 1 or vin.shape != gain.shape or np.unique(vin).size < 3:
        raise MeasurementError("need at least three distinct input levels, one gain each")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(gain))) or np.any(vin <= 0):
        raise MeasurementError("input levels must be positive and gains finite")

    basis = np.column_stack([np.ones_like(vin), 0.75 * vin ** 2]).astype(complex)
    (b1, b3), *_ = np.linalg.lstsq(basis, gain, rcond=None)
    if not abs(b1) > 0:
        raise MeasurementError("the fitted linear gain is zero")
    return float((b3 / b1).imag)


def tone_figures(paths, frequency, start, stop, output="v(rfout)", source="v(rf_src)"):
    """a1, a3 and IIP3 of the single-tone bench, in print order."""
    vin, vout = tone_levels(paths, frequency, start, stop, output, source)
    a1, a3 = fit_single_tone(vin, vout)
    return {"a1": a1, "a3": a3, "iip3_dbm": iip3_dbm(a1, a3)}


#---- two-tone bench -----------------------------------------------------------
def two_tone_figures(path, low, high, start, stop, output="v(rfout)", source="v(rf_src)"):
    """Input power per tone, products and IIP3 of a two-tone run, in print order."""
    if not 0 < low < high < 2 * low:
        raise MeasurementError(f"tones {low:.6g} and {high:.6g} Hz are not a close pair")
    im3_low, im3_high = 2 * low - high, 2 * high - low

    time, columns = read_waveforms(path, [output, source])
    inside = window_slice(time, start, stop, [im3_low, low, high, im3_high], path)
    time = time[inside]

    def dbm(values, frequency):
        return float(amplitude_to_dbm(abs(phasor(time, values[inside], frequency))))

    # Each tone's available power is a quarter of its EMF's.
    pin = [dbm(columns[source], frequency) - 20 * math.log10(2) for frequency in (low, high)]
    if abs(pin[0] - pin[1]) > 0.1:
        raise MeasurementError(
            f"{path}: tones at {pin[0]:.3f} and {pin[1]:.3f} dBm, not one level")
    pin_dbm = (pin[0] + pin[1]) / 2

    pfund = [dbm(columns[output], frequency) for frequency in (low, high)]
    pim3 = [dbm(columns[output], frequency) for frequency in (im3_low, im3_high)]
    return {
        "pin_dbm":       pin_dbm,
        "gain_db":       min(pfund) - pin_dbm,
        "im3_low_dbm":   pim3[0],
        "im3_high_dbm":  pim3[1],
        "iip3_dbm":      two_tone_iip3_dbm(pin_dbm, pfund, pim3),
    }


#---- record table -------------------------------------------------------------
def read_iip3_rows(path, single="tone_iip3", pair="two_tone_iip3"):
    """Single-tone and two-tone IIP3 by corner from a values.csv of signoff.

    Both rows must be there at every corner, from one kind of netlist.
    """
    figures, netlists = {single: {}, pair: {}}, set()
    for row, where, value, netlist in read_values(path):
        if row not in figures:
            continue
        if where in figures[row]:
            raise MeasurementError(f"{path}: {row} at {where} twice")
        figures[row][where] = value
        netlists.add(netlist)

    corners = list(figures[single])
    if not corners:
        raise MeasurementError(f"{path}: no {single} row")
    if set(corners) != set(figures[pair]):
        raise MeasurementError(
            f"{path}: {single} at {', '.join(corners)} but {pair} at "
            f"{', '.join(figures[pair]) or 'no corner'}")
    if len(netlists) != 1:
        raise MeasurementError(f"{path}: rows from more than one netlist")
    return [(corner, figures[single][corner], figures[pair][corner]) for corner in corners], netlists.pop()


def iip3_table(path, run):
    """An RST table of both IIP3 figures and their difference at each corner."""
    rows, netlist = read_iip3_rows(path)
    lines = [f"IIP3 at 18 GHz on the {netlist or 'unnamed netlist'}, from ``{run}``.",
             "The difference is the two-tone figure less the single-tone one.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - Single tone, dBm",
             "     - Two tones, dBm",
             "     - Difference, dB"]
    for corner, single, pair in rows:
        lines += [f"   * - {corner}",
                  f"     - {single:.2f}",
                  f"     - {pair:.2f}",
                  f"     - {pair - single:+.2f}"]
    return "\n".join(lines) + "\n"


#---- command line -------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.iip3",
                                     description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    waveform = argparse.ArgumentParser(add_help=False)
    waveform.add_argument("--window", type=float, nargs=2, required=True,
                          metavar=("START", "STOP"), help="DFT window, s")
    waveform.add_argument("--output", default="v(rfout)", help="output column")
    waveform.add_argument("--source", default="v(rf_src)", help="source EMF column")

    tone = commands.add_parser("tone", parents=[waveform],
                               help="a1, a3 and IIP3 from one tone at several levels")
    tone.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    tone.add_argument("files", nargs="+", help="wrdata file of one level each")

    pair = commands.add_parser("two-tone", parents=[waveform],
                               help="IIP3 from two tones and their IM3 products")
    pair.add_argument("--tones", type=float, nargs=2, required=True,
                      metavar=("LOW", "HIGH"), help="tones, Hz")
    pair.add_argument("file", help="wrdata file of the two-tone run")

    table = commands.add_parser("table", help="both IIP3 figures from a values.csv, as RST")
    table.add_argument("file", help="spec/values.csv of a signoff run")
    table.add_argument("--run", required=True, help="the command that made the file")
    arguments = parser.parse_args(argv)

    if arguments.command == "table":
        try:
            text = iip3_table(arguments.file, arguments.run)
        except MeasurementError as error:
            print(f"measure.iip3: error: {error}", file=sys.stderr)
            return 1
        print(text, end="")
        return 0

    start, stop = arguments.window
    if arguments.command == "tone":
        compute = lambda: tone_figures(arguments.files, arguments.frequency, start, stop,
                                       arguments.output, arguments.source)
    else:
        low, high = arguments.tones
        compute = lambda: two_tone_figures(arguments.file, low, high, start, stop,
                                           arguments.output, arguments.source)
    return print_figures("measure.iip3", compute)


if __name__ == "__main__":
    sys.exit(main())
