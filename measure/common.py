# ==============================================================================
# common.py  Band limits and input checks
# ==============================================================================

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
