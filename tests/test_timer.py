# ==============================================================================
# test_timer.py  Timer bench checks on synthetic runs
# ==============================================================================

import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.timer import (COLUMNS, check_ngspice_log, crossings, gain_envelope,
                           icarus_failures, main, model_checks, read_waves)

# The synthetic run follows the sequence of benches/timer_model.sp on a 10 ps
# grid, with a 5 GHz tone so that a cycle holds 20 points.
STEP      = 0.01
END       = 1110.0
FREQUENCY = 5e9
SUPPLY    = 1.2
EDGE      = 0.1
LATENCY   = 0.18
EMF       = 0.0063
GAIN      = 7.0
TAU       = 14.6

EN = [(5.2, 215.2), (259.8, 469.8), (490.2, 520.5), (540.2, 610.2),
      (630.2, 656.0), (659.0, 721.0), (724.0, 790.2), (810.2, 1090.2)]
CLOCK_TRAINS = [(0.0, 166), (930.0, 12), (1040.0, None)]

# en rise to the eleventh clk edge after it, at both phases
LENGTH_AFTER  = 54.8
LENGTH_BEFORE = 50.2

# the gain is 1 dB low when the state is 10^(-1/20)
WAKE = TAU * math.log(1 / (1 - 10 ** (-1 / 20)))

ICARUS_LOG = """\
  157.500 ns  en after edge: boost 54.800 ns
  317.500 ns  en before edge: boost 50.200 ns
 1172.510 ns  stopped clock: boost ended after 11 edges
 1227.500 ns  BOOST_CYCLES = 3: boost 29.800 ns
unknown outputs: 0
failures = 0
booster_timer_tb.sv:234: $finish called at 1237501 (1ps)
"""

NGSPICE_LOG = """\

Note: No compatibility mode selected!

Circuit: * timer_model.sp  booster timer co-simulated with the behavioural model

Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Warning: Interpolated raw file data!

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
boost                                        0
adac#branch_1_0                              0

No. of Data Rows : 399600
timer_model: run complete
Note: Simulation executed from .control section
"""


#---- synthetic run ------------------------------------------------------------
def clock_rises():
    rises = []
    for start, count in CLOCK_TRAINS:
        stop = END if count is None else start + 5.0 * count
        rises += list(np.arange(start, stop - 1e-9, 5.0))
    return np.array(rises)


def ramps(time, rises, falls):
    """A 0..SUPPLY wave with EDGE ramps starting at the given times."""
    points = [(0.0, 0.0)]
    for start, level in sorted([(t, SUPPLY) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(start, points[-1][1]), (start + EDGE, level)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def ideal_boost(edges_to_done=11):
    """Boost edges of a correct timer: from en to the given clk edge after it, or to en low."""
    middles = clock_rises() + EDGE / 2
    pulses = []
    for rise, fall in EN:
        following = middles[(middles > rise + EDGE / 2) & (middles < fall + EDGE / 2)]
        end = following[edges_to_done - 1] - EDGE / 2 if following.size >= edges_to_done else fall
        pulses.append([rise + LATENCY, end + LATENCY])
    return pulses


def synthetic_run(boost=None, tau=(TAU,) * len(EN), en=EN, emf=EMF, clock=None):
    time = np.round(np.arange(0, END + STEP / 2, STEP), 6)
    pulses = ideal_boost() if boost is None else boost
    rises = clock_rises() if clock is None else clock

    state = np.zeros_like(time)
    for (rise, fall), constant in zip(en, tau):
        on = (time >= rise) & (time < fall)
        state[on] = 1 - np.exp(-(time[on] - rise) / constant)
    source = emf * np.sin(2 * np.pi * FREQUENCY * time * 1e-9)

    columns = {
        "v(clk)":    ramps(time, rises, rises + 2.5),
        "v(en)":     ramps(time, [r for r, _ in en], [f for _, f in en]),
        "v(boost)":  ramps(time, [r for r, _ in pulses], [f for _, f in pulses]),
        "v(rfout)":  GAIN * state * source / 2,
        "v(rf_src)": source,
    }
    return time, columns


def judged(**run):
    checks, settled = model_checks(*synthetic_run(**run), FREQUENCY)
    return {check.name: check for check in checks}, settled


def misses(checks):
    return sorted(name for name, check in checks.items() if not check.passed)


def write_waves(path, time, columns):
    data = np.column_stack([time * 1e-9] + [columns[name] for name in COLUMNS])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(["time"] + COLUMNS), comments="")


#---- edges and gain -----------------------------------------------------------
def test_crossings_of_a_ramp():
    time = np.arange(0, 20.0, 0.025)
    wave = ramps(time, [2.0, 12.0], [6.0, 13.0])
    assert crossings(time, wave, SUPPLY / 2, True) == pytest.approx([2.05, 12.05])
    assert crossings(time, wave, SUPPLY / 2, False) == pytest.approx([6.05, 13.05])


def test_gain_of_a_steady_tone():
    time = np.arange(0, 20.0, STEP)
    source = 0.01 * np.cos(2 * np.pi * FREQUENCY * time * 1e-9)
    middle, gain = gain_envelope(time, 3.0 * source, source, FREQUENCY)
    assert gain == pytest.approx(20 * math.log10(6.0), abs=1e-9)
    assert middle[0] == pytest.approx(0.395, abs=1e-9)


def test_gain_needs_the_tone():
    time = np.arange(0, 20.0, STEP)
    source = 0.01 * np.cos(2 * np.pi * 4.5e9 * time * 1e-9)
    with pytest.raises(MeasurementError, match="no steady source tone"):
        gain_envelope(time, source, source, FREQUENCY)
    with pytest.raises(MeasurementError, match="points a cycle"):
        gain_envelope(time, source, source, 3e9)


#---- whole sequence -----------------------------------------------------------
def test_correct_timer_passes_with_known_values():
    checks, settled = judged()
    assert misses(checks) == []
    assert checks["boost_en_after_edge"].value == pytest.approx(LENGTH_AFTER, abs=1e-6)
    assert checks["boost_en_before_edge"].value == pytest.approx(LENGTH_BEFORE, abs=1e-6)
    assert checks["drop_boost_fall"].value == pytest.approx(LATENCY, abs=1e-6)
    assert checks["pulse_boost_fall"].value == pytest.approx(LATENCY, abs=1e-6)
    assert checks["stop_boost_less_stop"].value == pytest.approx(LENGTH_AFTER, abs=1e-6)
    assert checks["stop_boost_ends_after_resume"].value == pytest.approx(35.0 + LATENCY, abs=1e-6)
    assert checks["stop_edges_after_done"].value == 0
    assert checks["wake_en_after_edge"].value == pytest.approx(WAKE - EDGE / 2, abs=0.03)
    assert checks["wake_en_before_edge"].value == pytest.approx(WAKE - EDGE / 2, abs=0.03)
    assert settled["settled_after_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-3)


def test_boost_one_period_short_misses_every_length():
    checks, _ = judged(boost=ideal_boost(edges_to_done=10))
    assert misses(checks) == ["boost_en_after_edge", "boost_en_before_edge", "drop_boost_again",
                              "pulse_after_done_boost", "pulse_in_boost_boost", "stop_boost_less_stop"]
    assert checks["boost_en_after_edge"].value == pytest.approx(LENGTH_AFTER - 5, abs=1e-6)


@pytest.mark.parametrize("interval, shift, missed, length", [
    (0, 0.3, "boost_en_after_edge", LENGTH_AFTER + 0.3),
    (1, -0.3, "boost_en_before_edge", LENGTH_BEFORE - 0.3),
])
def test_length_just_outside_misses_its_own_phase(interval, shift, missed, length):
    boost = ideal_boost()
    boost[interval][1] += shift
    checks, _ = judged(boost=boost)
    assert misses(checks) == [missed]
    assert checks[missed].value == pytest.approx(length, abs=1e-6)


def test_synchronous_fall_on_a_drop_misses():
    boost = ideal_boost()
    boost[2][1] = 525.0 + LATENCY
    checks, _ = judged(boost=boost)
    assert misses(checks) == ["drop_boost_fall"]
    assert checks["drop_boost_fall"].value == pytest.approx(525.0 + LATENCY - 520.5, abs=1e-6)


def test_count_kept_over_a_drop_misses():
    boost = ideal_boost()
    boost[3][1] -= 20.0
    checks, _ = judged(boost=boost)
    assert misses(checks) == ["drop_boost_again"]


def test_no_boost_after_a_short_pulse_misses():
    boost = ideal_boost()
    del boost[6]
    checks, _ = judged(boost=boost)
    assert misses(checks) == ["pulse_after_done_boost"]
    assert checks["pulse_after_done_boost"].value is None


def test_boost_ending_before_a_drop_misses():
    boost = ideal_boost()
    boost[2][1] = 515.0
    checks, _ = judged(boost=boost)
    assert misses(checks) == ["drop_boost_fall"]
    assert checks["drop_boost_fall"].value < 0


def test_boost_ending_in_the_clock_stop_misses():
    boost = ideal_boost()
    boost[7][1] = 900.0
    checks, _ = judged(boost=boost)
    assert misses(checks) == ["stop_boost_ends_after_resume", "stop_boost_less_stop"]


def test_boost_edges_after_done_miss():
    boost = ideal_boost()
    boost.insert(8, [1000.0, 1010.0])
    checks, _ = judged(boost=boost)
    assert misses(checks) == ["stop_edges_after_done"]
    assert checks["stop_edges_after_done"].value == 2


def test_boost_held_over_power_down_misses_the_next_interval():
    boost = ideal_boost()
    boost[0][1] = 230.0
    checks, _ = judged(boost=boost)
    assert misses(checks) == ["boost_en_after_edge"]


@pytest.mark.parametrize("slow, missed", [(0, "wake_en_after_edge"), (1, "wake_en_before_edge")])
def test_slow_wake_misses_its_own_phase(slow, missed):
    tau = [TAU] * len(EN)
    tau[slow] = 60.0
    checks, _ = judged(tau=tau)
    assert misses(checks) == [missed]

    # The state is still rising in the settled window, so the reference is
    # that window's mean gain.
    late = np.arange(160.0, 200.0, STEP)
    final = np.mean(20 * np.log10(1 - np.exp(-late / 60.0)))
    wake = -60.0 * math.log(1 - 10 ** ((final - 1) / 20))
    assert checks[missed].value == pytest.approx(wake - EDGE / 2, abs=0.05)


#---- sequences that cannot be judged ------------------------------------------
@pytest.mark.parametrize("run, message", [
    ({"en": EN[:-1]}, "not the 8 whole intervals"),
    ({"en": [(6.2, 215.2)] + EN[1:]}, "after a clk edge"),
    ({"en": EN[:1] + [(258.8, 469.8)] + EN[2:]}, "before a clk edge"),
    ({"en": EN[:5] + [(669.0, 721.0)] + EN[6:]}, "not a short pulse"),
    ({"clock": np.arange(0, END, 5.0)}, "clk stops 0 times"),
    ({"emf": 0.0}, "no steady source tone"),
])
def test_sequence_that_cannot_be_judged(run, message):
    with pytest.raises(MeasurementError, match=message):
        judged(**run)


#---- logs ---------------------------------------------------------------------
def test_icarus_count_and_lines(tmp_path):
    path = tmp_path / "icarus.log"
    path.write_text(ICARUS_LOG.replace("failures = 0", "failures = 3"))
    count, lines = icarus_failures(path)
    assert count == 3
    assert len(lines) == 4


@pytest.mark.parametrize("text, message", [
    (ICARUS_LOG.replace("failures = 0\n", ""), "0 failure counts"),
    (ICARUS_LOG.replace("unknown outputs: 0", "failures = 1"), "2 failure counts"),
    (ICARUS_LOG + "watchdog: bench did not finish\n", "unparsed line"),
    (ICARUS_LOG.replace("failures = 0", "failures = two"), "unparsed line"),
    (ICARUS_LOG.replace("booster_timer_tb", "  99.000 ns  late line\nbooster_timer_tb"),
     "not at the end"),
    ("", "0 failure counts"),
])
def test_icarus_log_that_cannot_be_read(tmp_path, text, message):
    path = tmp_path / "icarus.log"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        icarus_failures(path)


def test_clean_ngspice_log(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text(NGSPICE_LOG)
    check_ngspice_log(path)


@pytest.mark.parametrize("text", [
    NGSPICE_LOG.replace("timer_model: run complete\n", ""),
    NGSPICE_LOG + "Instance: atimer   Message: d_cosim failed to load simulation binary\n",
    NGSPICE_LOG + "Error: Library bigbandlna.osdi couldn't be loaded!\n",
    NGSPICE_LOG + "doAnalyses: TRAN:  Timestep too small\n",
])
def test_ngspice_log_with_trouble(tmp_path, text):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        check_ngspice_log(path)


def test_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        check_ngspice_log(tmp_path / "ngspice.log")


#---- files and command line ---------------------------------------------------
@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timer")
    write_waves(folder / "waves.txt", *synthetic_run(boost=ideal_boost(edges_to_done=10)))
    (folder / "icarus.log").write_text(ICARUS_LOG.replace("failures = 0", "failures = 2"))
    (folder / "ngspice.log").write_text(NGSPICE_LOG)
    return folder


def arguments(folder, waves="waves.txt"):
    return ["--frequency", str(FREQUENCY), "--icarus", str(folder / "icarus.log"),
            "--ngspice", str(folder / "ngspice.log"), str(folder / waves)]


def test_command_adds_icarus_failures_and_misses(files, capsys):
    assert main(arguments(files)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "failures = 8"
    assert sum(line.startswith("failures") for line in lines) == 1
    assert sum(line.endswith(" miss") for line in lines) == 6


def test_waves_read_back(files):
    time, columns = read_waves(files / "waves.txt")
    assert time[1] == pytest.approx(STEP, abs=1e-9)
    assert columns["v(en)"].max() == pytest.approx(SUPPLY)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0].replace("v(boost)", "v(boost_d)")] + lines[1:], "columns"),
    (lambda lines: lines[:100] + [lines[100].rsplit(" ", 1)[0]] + lines[101:], "not 6 numbers"),
    (lambda lines: lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:], "not 6 numbers"),
    (lambda lines: lines[:100] + lines[101:], "not uniform"),
    (lambda lines: lines[:2], "fewer than two"),
    (lambda lines: [], "columns"),
])
def test_garbled_waves_print_no_count(files, tmp_path, capsys, edit, message):
    lines = (files / "waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(edit(lines)) + "\n")
    for name in ("icarus.log", "ngspice.log"):
        (tmp_path / name).write_text((files / name).read_text())

    assert main(arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert "failures" not in output.out
    assert message in output.err


def test_missing_waves_print_no_count(files, capsys):
    assert main(arguments(files, "absent.txt")) == 1
    output = capsys.readouterr()
    assert "failures" not in output.out
    assert "no such file" in output.err
