# ==============================================================================
# model.py  Parameters of the behavioural model from transistor runs
# ==============================================================================
"""Parameters of model/bigbandlna.va from the transistor benches.

The model is a noiseless 50 ohm input, an input-referred noise voltage,
and a Thevenin source behind 50 ohm of state times a cubic in v, with a
quadrature cubic and two envelope terms p v, where each p is v^2 through
a low-pass of its own (tau_envelope, tau_drift), each with an in-phase
and a quadrature coefficient. The state settles towards 1 with tau_boost
while boost is high and tau_settle after.
"""

import csv
import math

import numpy as np

from measure.common import MeasurementError
from measure.iip3 import phasor, read_waveforms
from measure.noise import noise_figure_db, read_spectrum
from measure.sparams import read_touchstone

#---- fixture of the benches ---------------------------------------------------
SOURCE_OHMS = 50.0
LOAD_OHMS   = 50.0
LOAD_FARADS = 50e-15


def load_division(frequency, r_out=50.0, r_load=LOAD_OHMS, c_load=LOAD_FARADS):
    """|v_load / emf| of a Thevenin source of r_out into r_load || c_load."""
    if not frequency > 0:
        raise MeasurementError(f"frequency {frequency!r} Hz is not positive")
    z_load = r_load / (1 + 2j * math.pi * frequency * r_load * c_load)
    return abs(z_load / (r_out + z_load))


def thevenin_coefficients(b1, b3, frequency, r_out=50.0):
    """a1 and a3 behind r_out from the fitted gain b1 and b3 into the load.

    b1 and b3 are the single-tone fit's polynomial from the available
    input amplitude to the output across the fixture's load, and the
    model's input is exactly r_in = 50 ohm, so its port voltage equals
    the available amplitude and only the output division is taken out.
    """
    if not (math.isfinite(b1) and math.isfinite(b3)) or not b1 > 0:
        raise MeasurementError(f"fitted gain b1={b1!r} and b3={b3!r} are not usable")
    division = load_division(frequency, r_out)
    return b1 / division, b3 / division


#---- single points of a sweep -------------------------------------------------
def value_at(frequency, values, at, source):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(
            f"{source}: {at:.6g} Hz is outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{source}: frequencies are not strictly rising")
    return float(np.interp(at, frequency, values))


def s21_db_at(path, frequency):
    """|S21| in dB at frequency, interpolated in dB, from a Touchstone file."""
    sweep, s = read_touchstone(path)
    return value_at(sweep, 20 * np.log10(np.abs(s[:, 1, 0])), frequency, path)


def nf_db_at(path, frequency, rs=SOURCE_OHMS):
    """Noise figure in dB at frequency from the nf bench's spectrum."""
    sweep, inoise = read_spectrum(path)
    return value_at(sweep, noise_figure_db(inoise, rs), frequency, path)


#---- wake-up time constants ---------------------------------------------------
def settle_constants(time, first, second, t_en, t_boost_end, settled_from, floor=1e-3):
    """tau_boost and tau_settle from two stage currents after enable.

    Each current is divided by its mean from settled_from to the end, and
    their product p stands for the gain. The stages start late and
    overshoot while boosted, so no single exponential fits p. tau_boost
    is the time from en until p first reaches 1 - 1/e, the rise of an
    equivalent first-order state. tau_settle is the time from the largest
    |p - 1| after the end of boost to the last time |p - 1| is above 1/e of
    that value, because p can first move away from 1 as the filters take
    over from the booster and can cross 1 on its way back; where p stays
    within floor after boost, the rise stands for it.
    """
    time = np.asarray(time, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if not time.shape == first.shape == second.shape or time.size < 10:
        raise MeasurementError("time and both currents must be equal-length lists of ten or more")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time is not strictly rising")
    if not t_en < t_boost_end < settled_from < time[-1]:
        raise MeasurementError(
            f"times out of order: en {t_en:.4g}, boost end {t_boost_end:.4g}, "
            f"settled from {settled_from:.4g}, end {time[-1]:.4g} s")
    late = time >= settled_from
    if late.sum() < 2:
        raise MeasurementError("fewer than two samples in the settled window")
    finals = first[late].mean(), second[late].mean()
    if not (finals[0] > 0 and finals[1] > 0):
        raise MeasurementError("a stage current is not positive when settled")
    product = (first / finals[0]) * (second / finals[1])

    # rise
    target = 1 - math.exp(-1)
    rising = np.flatnonzero((time > t_en) & (product >= target))
    if rising.size == 0 or time[rising[0]] >= t_boost_end:
        raise MeasurementError(f"the current product stays below {target:.3f} while boosted")
    k = rising[0]
    fraction = (target - product[k - 1]) / (product[k] - product[k - 1])
    tau_boost = time[k - 1] + fraction * (time[k] - time[k - 1]) - t_en

    # decay after boost
    error = np.abs(product - 1)
    after = np.flatnonzero(time >= t_boost_end)
    peak = after[np.argmax(error[after])]
    if error[peak] < floor:
        return float(tau_boost), float(tau_boost)
    above = np.flatnonzero(error[peak:] > error[peak] / math.e)
    tau_settle = time[peak + above[-1]] - time[peak]
    if not tau_settle > 0:
        raise MeasurementError("the current product does not settle after boost")
    return float(tau_boost), float(tau_settle)


def read_settle(path, en="v(en)", boost="v(boost)",
                first="i(l.xdut.xle1.l1)", second="i(l.xdut.xle2.l1)", threshold=0.6):
    """Times of en rising and boost falling, and both stage currents."""
    time, columns = read_waveforms(path, [en, boost, first, second])

    def crossing(values, rising):
        above = values > threshold
        edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else \
            np.flatnonzero(~above[1:] & above[:-1])
        if edges.size != 1:
            raise MeasurementError(
                f"{path}: {edges.size} {'rising' if rising else 'falling'} crossings, expected one")
        k = edges[0]
        fraction = (threshold - values[k]) / (values[k + 1] - values[k])
        return float(time[k] + fraction * (time[k + 1] - time[k]))

    return time, crossing(columns[en], True), crossing(columns[boost], False), \
        columns[first], columns[second]


#---- envelope step ------------------------------------------------------------
FAST_TAUS = np.geomspace(0.05e-9, 2e-9, 41)
SLOW_TAUS = np.geomspace(2e-9, 200e-9, 41)


def step_gain(path, reference, frequency, t_step, output="v(rfout)", source="v(rf_src)"):
    """Relative gain, cycle by cycle, after a step of the tone's level.

    Each whole cycle from t_step on gives the complex gain of path divided
    by that of the linear reference run, so the linear settling drops out.
    Returns the delay of each cycle's centre after t_step, the relative
    gain, and the available amplitudes before and after the step.
    """
    runs = []
    for name in (path, reference):
        time, columns = read_waveforms(name, [output, source])
        step = (time[-1] - time[0]) / (time.size - 1)
        points = 1 / (frequency * step)
        if abs(points - round(points)) > 1e-3 or round(points) < 20:
            raise MeasurementError(f"{name}: {points:.4g} points a cycle, not a whole number of 20 or more")
        first = (t_step - time[0]) / step
        if abs(first - round(first)) > 1e-3 or not 0 < round(first) < time.size:
            raise MeasurementError(f"{name}: the step at {t_step:.6g} s is not on the time grid")
        points, first = round(points), round(first)
        cycles = (time.size - first) // points
        if cycles < 10 or first < points:
            raise MeasurementError(f"{name}: fewer than ten cycles after the step or one before it")

        def gains(begin, count):
            window = slice(begin, begin + count * points)
            shape = (count, points)
            times = time[window].reshape(shape)
            turn = np.exp(-2j * np.pi * frequency * times)
            out = 2 * np.mean(columns[output][window].reshape(shape) * turn, axis=1)
            emf = 2 * np.mean(columns[source][window].reshape(shape) * turn, axis=1)
            return times[:, 0], out / (emf / 2), np.abs(emf) / 2

        start, gain, amplitude = gains(first, cycles)
        _, _, before = gains(first - points, 1)
        runs.append((start, gain, before[0], np.median(amplitude)))

    (start, gain, before, after), (_, linear, _, _) = runs
    if not after > before > 0:
        raise MeasurementError(f"{path}: the tone does not step up ({before:.4g} to {after:.4g} V)")
    count = min(gain.size, linear.size)
    delay = start[:count] + 0.5 / frequency - t_step
    return delay, gain[:count] / linear[:count], before, after


def fit_envelope_step(delay, relative, start, stop, fast_taus=FAST_TAUS, slow_taus=SLOW_TAUS):
    """c0, the fast and slow terms (c, tau) of the complex relative gain.

    relative - 1 = c0 + c_fast (1 - exp(-delay / tau_fast))
                      + c_slow (1 - exp(-delay / tau_slow))

    with complex c0, c_fast and c_slow, so the phase of the gain is fitted
    with its magnitude. Both taus are the best pair of two fixed grids that
    meet at 2 ns, the c by least squares at each pair. c0 is the
    compression right after the step.
    """
    delay = np.asarray(delay, dtype=float)
    change = np.asarray(relative, dtype=complex) - 1
    inside = (delay >= start) & (delay <= stop)
    if inside.sum() < 10:
        raise MeasurementError(f"fewer than ten cycles from {start:.4g} to {stop:.4g} s after the step")
    delay, change = delay[inside], change[inside]
    if not np.all(np.isfinite(change)):
        raise MeasurementError("non-finite relative gain")

    best = None
    for tau_fast in fast_taus:
        for tau_slow in slow_taus:
            basis = np.column_stack([np.ones_like(delay), 1 - np.exp(-delay / tau_fast),
                                     1 - np.exp(-delay / tau_slow)]).astype(complex)
            coefficients, *_ = np.linalg.lstsq(basis, change, rcond=None)
            error = float(np.sum(np.abs(basis @ coefficients - change) ** 2))
            if best is None or error < best[0]:
                best = (error, tau_fast, tau_slow, coefficients)
    _, tau_fast, tau_slow, (c0, c_fast, c_slow) = best
    return complex(c0), (complex(c_fast), float(tau_fast)), (complex(c_slow), float(tau_slow))


def envelope_coefficient(c1, a1, before, after):
    """Envelope coefficient of the model from the settled change c1 of a level step.

    The model's power p settles from before^2 / 2 to after^2 / 2, and its
    gain moves by a_envelope p, so c1 = a_envelope (after^2 - before^2) / (2 a1).
    A complex c1 gives the in-phase coefficient as its real part and the
    quadrature one as its imaginary part.
    """
    if not after > before >= 0:
        raise MeasurementError(f"amplitudes {before!r} to {after!r} V do not step up")
    return 2 * a1 * c1 / (after ** 2 - before ** 2)


def settled_fraction(tau, start, stop):
    """Mean of 1 - exp(-t / tau) over start to stop."""
    if not 0 <= start < stop or not tau > 0:
        raise MeasurementError(f"window {start!r} to {stop!r} s or tau {tau!r} s is not usable")
    return 1 - tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


def instantaneous_a3(a3_fit, a_envelope, tau, window):
    """The model's a3 from a single-tone fit read over window after switch-on.

    Over that window the envelope term has added a_envelope / 2 times the
    settled fraction to the fitted (3/4) a3, which is taken back out. The
    same holds for the quadrature parts, and for each of several envelope
    terms in turn.
    """
    return a3_fit - 2 / 3 * a_envelope * settled_fraction(tau, *window)


#---- parameter file -----------------------------------------------------------
def write_parameters(path, parameters):
    """name,value,unit rows, in the order given."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["name", "value", "unit"])
        for name, (value, unit) in parameters.items():
            if not math.isfinite(value):
                raise MeasurementError(f"parameter {name} is not finite")
            writer.writerow([name, f"{value:.6g}", unit])


#---- compression --------------------------------------------------------------
def input_p1db(pin_dbm, gain_db):
    """Input power at which the gain is 1 dB below its value at the lowest level."""
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.size < 2 or pin.shape != gain.shape or not np.all(np.diff(pin) > 0):
        raise MeasurementError("input powers must rise, with one gain each")
    drop = gain[0] - gain
    beyond = np.flatnonzero(drop >= 1)
    if beyond.size == 0:
        raise MeasurementError(f"the gain falls {drop.max():.3f} dB at most, not 1 dB")
    k = beyond[0]
    fraction = (1 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return float(pin[k - 1] + fraction * (pin[k] - pin[k - 1]))
