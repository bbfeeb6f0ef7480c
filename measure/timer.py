# ==============================================================================
# timer.py  Checks of the booster timer around the behavioural model
# ==============================================================================
"""Checks of the booster timer bench, from its Icarus and ngspice runs.

    python3 -m measure.timer --frequency F --icarus LOG --ngspice LOG WAVES

WAVES is the wrdata file of benches/timer_model.sp. Each check prints its
value and pass or miss, and the last line is `failures = N`, the Icarus
failures plus the misses. An input that cannot be judged prints no count.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from measure.common import MeasurementError

COLUMNS = ["v(clk)", "v(en)", "v(boost)", "v(rfout)", "v(rf_src)"]

#---- limits -------------------------------------------------------------------
BOOST_MIN_NS   = 50.0
BOOST_MAX_NS   = 55.0
WAKE_MAX_NS    = 100.0
WAKE_DB        = 1.0
FALL_MAX_NS    = 1.0       # boost fall after en fall
RISE_MAX_NS    = 1.0       # boost rise after en rise

#---- sequence of benches/timer_model.sp ---------------------------------------
SKEW_NS        = 0.2       # en against the nearest clk edge
SKEW_TOLERANCE = 0.05
SHORT_LOW_NS   = 5.0       # longest en-low pulse taken as short
SETTLED_NS     = (160.0, 200.0)
WINDOW_CYCLES  = 4
INTERVALS      = 8
CLOCK_STOPS    = 2

ICARUS_LINE = re.compile(
    r"\s*\d+\.\d+ ns  .*"
    r"|unknown outputs: \d+"
    r"|failures = \d+"
    r"|\S+:\d+: \$finish called at \d+ \(\w+\)")

NGSPICE_TROUBLE = re.compile(
    r"error|fail|cannot|can't|couldn't|unable|abort|interrupt|too small|not found",
    re.IGNORECASE)
NGSPICE_DONE = "timer_model: run complete"


#---- logs ---------------------------------------------------------------------
def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None


def icarus_failures(path):
    """Failure count and timestamped lines of the Icarus testbench log."""
    lines = [line.rstrip() for line in read_text(path).splitlines() if line.strip()]
    for line in lines:
        if not ICARUS_LINE.fullmatch(line):
            raise MeasurementError(f"{path}: unparsed line '{line}'")

    counts = [line for line in lines if line.startswith("failures = ")]
    if len(counts) != 1:
        raise MeasurementError(f"{path}: {len(counts)} failure counts, expected one")
    trailing = lines[lines.index(counts[0]) + 1:]
    if len(trailing) > 1 or any("$finish" not in line for line in trailing):
        raise MeasurementError(f"{path}: the failure count is not at the end")
    return int(counts[0].split("=")[1]), [line for line in lines if " ns  " in line]


def check_ngspice_log(path):
    """Refuse an ngspice log that reports trouble or stops early."""
    lines = read_text(path).splitlines()
    for line in lines:
        if NGSPICE_TROUBLE.search(line):
            raise MeasurementError(f"{path}: '{line.strip()}'")
    if NGSPICE_DONE not in (line.strip() for line in lines):
        raise MeasurementError(f"{path}: the deck did not reach its end")


#---- waveforms ----------------------------------------------------------------
def read_waves(path):
    """Time in ns and the bench's columns of a wrdata file on a uniform grid."""
    text = read_text(path)
    header, _, body = text.partition("\n")
    if header.split() != ["time"] + COLUMNS:
        raise MeasurementError(f"{path}: columns '{header.strip()}', expected time {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(body.splitlines(), ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: a data row is not {1 + len(COLUMNS)} numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 1 + len(COLUMNS):
        raise MeasurementError(f"{path}: fewer than two data rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")

    time = data[:, 0] * 1e9
    step = np.diff(time)
    if not np.all(step > 0):
        raise MeasurementError(f"{path}: time is not strictly rising")
    if np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError(f"{path}: time steps are not uniform")
    return time, {name: data[:, 1 + index] for index, name in enumerate(COLUMNS)}


def crossings(time, values, level, rising):
    """Times where values cross level upward (rising) or downward, interpolated."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def gain_envelope(time, output, source, frequency):
    """Window middles (ns) and gain in dB over sliding windows of whole cycles.

    The gain is the output amplitude over the available amplitude, half the
    source EMF, both found by mixing with the tone on the same grid.
    """
    step = (time[-1] - time[0]) / (time.size - 1)
    per_cycle = 1 / (frequency * step * 1e-9)
    if abs(per_cycle - round(per_cycle)) > 1e-3 or round(per_cycle) < 20:
        raise MeasurementError(
            f"the grid holds {per_cycle:.4g} points a cycle of {frequency:.6g} Hz, "
            "not a whole number of at least 20")
    window = WINDOW_CYCLES * round(per_cycle)

    mixer = np.exp(-2j * np.pi * frequency * time * 1e-9)

    def amplitude(values):
        total = np.concatenate([[0], np.cumsum(values * mixer)])
        return abs(total[window:] - total[:-window]) * 2 / window

    # The grid's linear interpolation takes up to about 1 % off the source
    # amplitude where the simulator's own steps fall between grid points, and
    # the output loses the same, so only a tone that is missing or off
    # frequency is refused.
    source_amplitude = amplitude(source)
    if not np.all(source_amplitude > 0) or np.ptp(source_amplitude) > 0.05 * source_amplitude.mean():
        raise MeasurementError(f"no steady source tone at {frequency:.6g} Hz")

    middle = time[:time.size - window + 1] + (window - 1) * step / 2
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(2 * amplitude(output) / source_amplitude)
    return middle, gain


#---- events -------------------------------------------------------------------
class Events:
    """Edges of clk, en and boost, and the bench's sequence read from them."""

    def __init__(self, time, columns):
        high = columns["v(en)"].max()
        if high < 0.5 or abs(columns["v(clk)"].max() - high) > 0.05 * high:
            raise MeasurementError(
                f"en reaches {high:.3g} V and clk {columns['v(clk)'].max():.3g} V, "
                "not one supply above 0.5 V")
        level = high / 2
        self.end = time[-1]

        self.clock = crossings(time, columns["v(clk)"], level, True)
        self.en_rises = crossings(time, columns["v(en)"], level, True)
        self.en_falls = crossings(time, columns["v(en)"], level, False)
        self.boost_rises = crossings(time, columns["v(boost)"], level, True)
        self.boost_falls = crossings(time, columns["v(boost)"], level, False)

        rises, falls = self.en_rises, self.en_falls
        if rises.size != INTERVALS or falls.size != INTERVALS or not np.all(rises < falls) \
                or not np.all(falls[:-1] < rises[1:]) or self.end < falls[-1] + 5:
            raise MeasurementError(
                f"en has {rises.size} rises and {falls.size} falls, "
                f"not the {INTERVALS} whole intervals of the sequence")

        if self.clock.size < 20:
            raise MeasurementError(f"clk has {self.clock.size} rising edges")
        spacing = np.diff(self.clock)
        self.period = float(np.median(spacing))
        gaps = np.flatnonzero(spacing > 1.5 * self.period)
        if gaps.size != CLOCK_STOPS:
            raise MeasurementError(f"clk stops {gaps.size} times, expected {CLOCK_STOPS}")
        self.stops = [(self.clock[index], self.clock[index + 1]) for index in gaps]

    def boost(self, interval):
        """Boost rise and fall of an en interval, the other boost edges and those after the fall.

        The interval's window runs from just before its en rise to just before
        the next, so every boost edge of the run belongs to one window. The
        rise must follow the en rise within RISE_MAX_NS, and the fall is the
        first after it.
        """
        start = 0.0 if interval == 0 else self.en_rises[interval] - 1
        stop = self.en_rises[interval + 1] - 1 if interval + 1 < INTERVALS else self.end + 1
        rises = [t for t in self.boost_rises if start <= t < stop]
        falls = [t for t in self.boost_falls if start <= t < stop]
        edges = sorted(rises + falls)

        en = self.en_rises[interval]
        rise = next((t for t in rises if en <= t <= en + RISE_MAX_NS), None)
        if rise is None or any(t < rise for t in falls):
            return None, None, len(edges), len(edges)
        fall = next((t for t in falls if t > rise), None)
        if fall is None:
            return rise, None, len(edges) - 1, 0
        return rise, fall, len(edges) - 2, sum(t > fall for t in edges)

    def phase(self, interval):
        """Time from the last clk edge before an en rise to it, and to the next edge."""
        en = self.en_rises[interval]
        before = self.clock[self.clock < en]
        after = self.clock[self.clock > en]
        if before.size == 0 or after.size == 0:
            raise MeasurementError(f"en interval {interval + 1} has no clk edge on both sides")
        return en - before[-1], after[0] - en


#---- checks -------------------------------------------------------------------
LENGTH_LIMIT = f"{BOOST_MIN_NS:g} to {BOOST_MAX_NS:g}"
FALL_LIMIT   = f"0 to {FALL_MAX_NS:g}"
WAKE_LIMIT   = f"at most {WAKE_MAX_NS:g}"


@dataclass
class Check:
    name:   str
    value:  float
    unit:   str
    limit:  str
    passed: bool

    def line(self):
        value = "none" if self.value is None else f"{self.value:.3f}"
        return f"{self.name:<30} {value:>9} {self.unit:<6} {self.limit:<14} {'pass' if self.passed else 'miss'}"


def length_check(name, events, interval):
    rise, fall, extra, _ = events.boost(interval)
    if rise is None or fall is None:
        return Check(name, None, "ns", LENGTH_LIMIT, False)
    length = fall - rise
    return Check(name, length, "ns", LENGTH_LIMIT,
                 extra == 0 and BOOST_MIN_NS <= length <= BOOST_MAX_NS)


def drop_check(name, events, interval):
    rise, fall, extra, _ = events.boost(interval)
    if rise is None or fall is None:
        return Check(name, None, "ns", FALL_LIMIT, False)
    delay = fall - events.en_falls[interval]
    return Check(name, delay, "ns", FALL_LIMIT, extra == 0 and 0 <= delay <= FALL_MAX_NS)


def wake_check(name, events, interval, middle, gain):
    en = events.en_rises[interval]
    settled = (middle >= en + SETTLED_NS[0]) & (middle <= en + SETTLED_NS[1])
    if events.en_falls[interval] < en + SETTLED_NS[1] + 5 or not np.any(settled):
        raise MeasurementError(f"en interval {interval + 1} is too short to settle the gain")
    final = float(np.mean(gain[settled]))
    if not math.isfinite(final):
        raise MeasurementError(f"en interval {interval + 1} has no settled gain")

    span = (middle >= en) & (middle <= en + SETTLED_NS[1])
    outside = span & ~(np.abs(gain - final) <= WAKE_DB)
    wake = float(middle[outside].max() - en) if np.any(outside) else 0.0
    return Check(name, wake, "ns", WAKE_LIMIT, wake <= WAKE_MAX_NS), final


def stop_checks(events, interval):
    """Boost through a clock stop during boost, and no boost edge after done."""
    rise, fall, _, after_done = events.boost(interval)
    (held_from, held_to), (late_from, late_to) = events.stops
    en_rise, en_fall = events.en_rises[interval], events.en_falls[interval]
    if not (en_rise < held_from and late_to < en_fall):
        raise MeasurementError("the clock stops are not inside the last en interval")
    stopped = held_to - held_from - events.period

    if rise is None or fall is None:
        return [Check("stop_boost_ends_after_resume", None, "ns", "above 0", False),
                Check("stop_boost_less_stop", None, "ns", LENGTH_LIMIT, False),
                Check("stop_edges_after_done", None, "", "0", False)]
    resumed = fall - held_to
    length = fall - rise - stopped
    return [
        Check("stop_boost_ends_after_resume", resumed, "ns", "above 0",
              rise < held_from and resumed > 0),
        Check("stop_boost_less_stop", length, "ns", LENGTH_LIMIT,
              BOOST_MIN_NS <= length <= BOOST_MAX_NS),
        Check("stop_edges_after_done", float(after_done), "", "0",
              after_done == 0 and fall < late_from),
    ]


def model_checks(time, columns, frequency):
    """Every check of the co-simulation, in the order of the sequence."""
    events = Events(time, columns)

    after, _ = events.phase(0)
    _, before = events.phase(1)
    for offset, what in ((after, "after"), (before, "before")):
        if abs(offset - SKEW_NS) > SKEW_TOLERANCE:
            raise MeasurementError(f"en is {offset:.3f} ns {what} a clk edge, not {SKEW_NS} ns")
    for interval in (5, 6):
        low = events.en_rises[interval] - events.en_falls[interval - 1]
        if low > SHORT_LOW_NS:
            raise MeasurementError(f"en is low for {low:.3f} ns before interval {interval + 1}, "
                                   f"not a short pulse")

    middle, gain = gain_envelope(time, columns["v(rfout)"], columns["v(rf_src)"], frequency)
    wake_after, settled_after = wake_check("wake_en_after_edge", events, 0, middle, gain)
    wake_before, settled_before = wake_check("wake_en_before_edge", events, 1, middle, gain)

    checks = [
        length_check("boost_en_after_edge", events, 0),
        wake_after,
        length_check("boost_en_before_edge", events, 1),
        wake_before,
        drop_check("drop_boost_fall", events, 2),
        length_check("drop_boost_again", events, 3),
        drop_check("pulse_boost_fall", events, 4),
        length_check("pulse_in_boost_boost", events, 5),
        length_check("pulse_after_done_boost", events, 6),
        *stop_checks(events, 7),
    ]
    return checks, {"settled_after_db": settled_after, "settled_before_db": settled_before}


#---- command line -------------------------------------------------------------
def run(frequency, icarus_log, ngspice_log, waves):
    """Report lines and the failure count; raises MeasurementError instead."""
    icarus, icarus_lines = icarus_failures(icarus_log)
    check_ngspice_log(ngspice_log)
    time, columns = read_waves(waves)
    checks, settled = model_checks(time, columns, frequency)

    lines = [f"icarus {line.strip()}" for line in icarus_lines]
    lines.append(f"icarus testbench failures: {icarus}")
    lines.append(f"settled gain of the model: {settled['settled_after_db']:.3f} dB "
                 f"(en after an edge), {settled['settled_before_db']:.3f} dB (en before)")
    lines += [check.line() for check in checks]
    misses = sum(not check.passed for check in checks)
    lines.append(f"co-simulation misses: {misses}")
    return lines, icarus + misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.timer",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    parser.add_argument("--icarus", required=True, help="output of the Icarus testbench")
    parser.add_argument("--ngspice", required=True, help="ngspice log of the deck")
    parser.add_argument("waves", help="wrdata file of the deck")
    arguments = parser.parse_args(argv)

    try:
        lines, failures = run(arguments.frequency, arguments.icarus, arguments.ngspice,
                              arguments.waves)
    except MeasurementError as error:
        print(f"measure.timer: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
