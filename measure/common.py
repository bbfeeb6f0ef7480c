# ==============================================================================
# common.py  Band limits, input checks and signoff's values.csv
# ==============================================================================

import csv
import math
import sys

import numpy as np


class MeasurementError(Exception):
    """An input file or sweep that cannot give a figure."""


def check_sweep(frequency, fmin, fmax, source):
    """Refuse a sweep that is not rising or does not span fmin to fmax."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2:
        raise MeasurementError(f"{source}: fewer than two frequency points")
    if not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{source}: frequencies are not strictly rising")

    # The writers print seven significant digits.
    tolerance = 1e-6
    if frequency[0] > fmin * (1 + tolerance) or frequency[-1] < fmax * (1 - tolerance):
        raise MeasurementError(
            f"{source}: sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
            f"does not cover {fmin:.6g} to {fmax:.6g} Hz")


def in_band(frequency, values, fmin, fmax):
    """Values inside fmin..fmax, with both band edges interpolated.

    The edges are interpolated linearly in frequency, because a
    logarithmic sweep rarely holds a point exactly on 12 or 24 GHz.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (frequency > fmin) & (frequency < fmax)
    edges = np.interp([fmin, fmax], frequency, values)
    return np.concatenate([edges[:1], values[inside], edges[1:]])


def print_figures(program, compute):
    """Print compute()'s figures as 'name = value' lines; the exit code."""
    try:
        values = compute()
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


def read_fields(path):
    """Whitespace-split fields of every non-blank line of a text file."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    return lines


def numeric_rows(lines, columns, path):
    """The rows of split lines as a float array of `columns` columns.

    A short or long row, a field that is not a number or a value that is
    not finite stops the reading, with the row's number from 1.
    """
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != columns:
            raise MeasurementError(
                f"{path}: data row {number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: data row {number} is not numeric") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    return data


def read_values(path):
    """(row, where, value, netlist) of every line of a signoff values.csv.

    A short line, a value that is not a finite number or a missing file
    stops the reading, because a figure that cannot be read is no figure.
    """
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    values = []
    for number, record in enumerate(records, start=2):
        if None in record or None in record.values() or not {"row", "where", "value"} <= record.keys():
            raise MeasurementError(f"{path}: line {number} is not a row of values.csv")
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} value is not numeric") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number} value is not finite")
        values.append((record["row"], record["where"], value, record.get("netlist", "")))
    return values

