# ==============================================================================
# plots.py  Datasheet plots from a sign-off run and the model's records
# ==============================================================================
"""Draws the datasheet's PNG plots from a sign-off run folder.

    python3 -m measure.plots RUN_FOLDER --out doc/ [--diff-run DIFF_FOLDER]

With --diff-run, the differential version's plots are drawn as well.
"""

import argparse
import csv
import io
import math
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np
from PIL import Image, PngImagePlugin

from measure.common import MeasurementError, check_sweep, read_fields
from measure.datasheet import CONFIG, DIFF_CONFIG, find_row, read_configuration
from measure.noise import noise_figure_db, read_spectrum
from measure.sparams import (BAND_MAX, BAND_MIN, STABILITY_MAX, STABILITY_MIN, band_points, db20,
                             mixed_mode, read_network, read_touchstone, rollett_k, stability_b1)

#---- figure -------------------------------------------------------------------
RECORDS   = "doc/records"
SIZE      = (8.0, 5.0)       # in, at 100 dpi
DPI       = 100
PALETTE   = 256
VIEW_MIN  = 5e9              # Hz, S-parameter view
VIEW_MAX  = 35e9
COLOURS   = ["#000000", "#d62728", "#1f77b4", "#2ca02c", "#9467bd", "#8c564b"]
WAKE_VIEW = 20.0             # dB shown below the settled gain

# differential S-parameters
IMBALANCE_VIEW = 2.0         # imbalance panel spans at least twice the limits
S11_FLOOR      = -30.0       # dB, deepest S11 notch shown

COMPRESSION_COLUMNS = ["corner", "pin_dbm", "pout_dbm", "gain_db"]
IIP3_BAND_COLUMNS   = ["corner", "freq_ghz", "iip3_dbm"]


#---- data ---------------------------------------------------------------------
def corner_names(configuration):
    names = [corner["name"] for corner in configuration["corners"]]
    if not names:
        raise MeasurementError("the configuration has no corners")
    return names


def sparams_data(run, corners):
    """Frequency and S-matrices of the sp bench at each corner."""
    data = {}
    for corner in corners:
        path = pathlib.Path(run) / "spec" / "sp" / corner / "bigbandlna.s2p"
        frequency, s = read_touchstone(path)
        check_sweep(frequency, STABILITY_MIN, STABILITY_MAX, path)
        data[corner] = (frequency, s)
    return data


def sparams_curves(data):
    """S21, S11 and S22 in dB over the view, by corner."""
    curves = {}
    for corner, (frequency, s) in data.items():
        view = (frequency >= VIEW_MIN) & (frequency <= VIEW_MAX)
        curves[corner] = {"ghz": frequency[view] / 1e9, "s21_db": db20(s[view, 1, 0]),
                          "s11_db": db20(s[view, 0, 0]), "s22_db": db20(s[view, 1, 1])}
    return curves


def stability_curves(data):
    """K and B1 over the stability range, on the sweep's own points, by corner."""
    curves = {}
    for corner, (frequency, s) in data.items():
        whole = (frequency >= STABILITY_MIN * (1 - 1e-6)) & (frequency <= STABILITY_MAX * (1 + 1e-6))
        curves[corner] = {"ghz": frequency[whole] / 1e9, "k": rollett_k(s[whole]),
                          "b1": stability_b1(s[whole])}
    return curves


def mode_data(run, corners, stem, ports):
    """Frequency and S-matrices of the sp_low bench in (high, low) gain at each corner."""
    data = {}
    for corner in corners:
        folder = pathlib.Path(run) / "spec" / "sp_low" / corner
        pair = []
        for mode in ("high", "low"):
            path = folder / f"{stem}_{mode}.s{ports}p"
            network = read_network(path, ports)
            check_sweep(network.f, VIEW_MIN, VIEW_MAX, path)
            pair.append((network.f.copy(), network.s.copy() if ports == 2 else mixed_mode(network)))
        data[corner] = pair
    return data


def mode_curves(data):
    """Forward gain in dB in high and low gain over the view, by corner."""
    curves = {}
    for corner, pair in data.items():
        curve = {}
        for mode, (frequency, s) in zip(("high", "low"), pair):
            view = (frequency >= VIEW_MIN) & (frequency <= VIEW_MAX)
            curve["ghz"] = frequency[view] / 1e9
            curve[mode] = db20(s[view, 1, 0])
        curves[corner] = curve
    return curves


def balun_data(run, corners):
    """Frequency, S-matrices and mixed-mode S-matrices of the differential sp bench at each corner."""
    data = {}
    for corner in corners:
        path = pathlib.Path(run) / "spec" / "sp" / corner / "bigbandlna_diff.s3p"
        network = read_network(path, 3)
        check_sweep(network.f, VIEW_MIN, VIEW_MAX, path)
        band = band_points(network.f)
        if not (np.all(network.s[band, 1, 0] != 0) and np.all(network.s[band, 2, 0] != 0)):
            raise MeasurementError(f"{path}: no transmission to an output in band")
        data[corner] = (network.f.copy(), network.s.copy(), mixed_mode(network))
    return data


def balun_curves(data):
    """S21, S31, S_ds21 and S11 in dB over the view, and the outputs' imbalance, by corner.

    The imbalance is taken on the band's points and the nearest one beyond
    each edge, with the phase against 180 deg, as the sp bench's figures are.
    """
    curves = {}
    for corner, (frequency, s, mixed) in data.items():
        view = (frequency >= VIEW_MIN) & (frequency <= VIEW_MAX)
        band = band_points(frequency)
        ratio = s[band, 1, 0] / s[band, 2, 0]
        curves[corner] = {"ghz": frequency[view] / 1e9, "s21_db": db20(s[view, 1, 0]),
                          "s31_db": db20(s[view, 2, 0]), "sds21_db": db20(mixed[view, 1, 0]),
                          "s11_db": db20(s[view, 0, 0]), "band_ghz": frequency[band] / 1e9,
                          "amplitude_db": db20(ratio),
                          "phase_deg": (np.degrees(np.unwrap(np.angle(-ratio))) + 180) % 360 - 180}
    return curves


def noise_data(run, corners):
    """Noise figure in dB of the nf bench across the band, by corner."""
    data = {}
    for corner in corners:
        path = pathlib.Path(run) / "spec" / "nf" / corner / "nf_noise.txt"
        frequency, inoise = read_spectrum(path)
        check_sweep(frequency, BAND_MIN, BAND_MAX, path)
        inside = (frequency >= BAND_MIN * (1 - 1e-6)) & (frequency <= BAND_MAX * (1 + 1e-6))
        data[corner] = {"ghz": frequency[inside] / 1e9, "nf_db": noise_figure_db(inoise[inside])}
    return data


def read_envelope(path):
    """Window middles in s and gain in dB of one wake_envelope file."""
    lines = read_fields(path)

    if not lines or lines[0] != ["mid", "gain"]:
        raise MeasurementError(f"{path}: no header line 'mid gain'")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    for number, fields in enumerate(lines[1:], start=1):
        if len(fields) != 2:
            raise MeasurementError(f"{path}: data row {number} has {len(fields)} columns, expected 2")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a data row is not numeric") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasurementError(f"{path}: window middles are not strictly rising")
    return data[:, 0], data[:, 1]


PHASE_LINE = re.compile(r"^(en (?:after|before) a clk edge): boost (\S+) ns, wake (\S+) ns, gain (\S+) dB"
                        r"(?:, overshoot \S+ dB)?$")
T_EN_LINE  = re.compile(r"^t_en\s*=\s*(\S+)$")


def wake_data(run, corner="tt"):
    """Each en phase of the wake bench: label, time after en in ns, gain, settled gain, wake time.

    Each phase is its own run, the corner's own folder and one folder for each
    other en time (CORNER_ten_*). The settled gain, the wake time and the time
    of en are the deck's own, read from its log, so the plot shows what was
    printed.
    """
    base = pathlib.Path(run) / "spec" / "wake"
    folders = [base / corner] + sorted(base.glob(f"{corner}_ten_*"))
    result = []
    for folder in folders:
        log = folder / "run.log"
        try:
            lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
        except FileNotFoundError:
            raise MeasurementError(f"{log}: no such file") from None
        except OSError as error:
            raise MeasurementError(f"{log}: cannot be read ({error})") from None

        phases = [match.groups() for match in map(PHASE_LINE.match, lines) if match]
        starts = [match.group(1) for match in map(T_EN_LINE.match, lines) if match]
        if len(phases) != 1 or len(starts) != 1:
            raise MeasurementError(
                f"{log}: {len(phases)} phase lines and {len(starts)} t_en lines, expected one of each")
        (label, _, wake, gain), start = phases[0], starts[0]
        try:
            wake, gain, start = float(wake), float(gain), float(start)
        except ValueError:
            raise MeasurementError(f"{log}: the phase line is not numeric") from None
        middle, envelope = read_envelope(folder / "wake_envelope.txt")
        result.append({"label": label, "time_ns": (middle - start) * 1e9, "gain_db": envelope,
                       "settled_db": gain, "wake_ns": wake})
    if len(result) < 2:
        raise MeasurementError(f"{base}: {len(result)} en phase at {corner}, expected runs at two en times")
    return result


def read_records(path, columns):
    """Columns of a record file by corner, each corner's rows rising in the second column.

    Lines starting with # before the header name the file's generator.
    """
    try:
        with open(path, newline="") as stream:
            text = stream.read().splitlines()
            while text and text[0].startswith("#"):
                text = text[1:]
            reader = csv.reader(text)
            lines = [(number, fields) for number, fields in enumerate(reader, start=1) if fields]
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    if not lines or [field.strip() for field in lines[0][1]] != columns:
        raise MeasurementError(f"{path}: no header line {','.join(columns)}")

    data = {}
    for number, fields in lines[1:]:
        if len(fields) != len(columns) or not fields[0].strip():
            raise MeasurementError(f"{path}: line {number} is not a row of {len(columns)} columns")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} is not finite")
        data.setdefault(fields[0].strip(), []).append(values)

    if not data:
        raise MeasurementError(f"{path}: no data rows")
    result = {}
    for corner, rows in data.items():
        rows = np.array(rows)
        if rows.shape[0] < 2 or not np.all(np.diff(rows[:, 0]) > 0):
            raise MeasurementError(
                f"{path}: {columns[1]} of corner {corner} is not two or more strictly rising values")
        result[corner] = {name: rows[:, index] for index, name in enumerate(columns[1:])}
    return result


#---- drawing ------------------------------------------------------------------
def colour(index):
    return COLOURS[index % len(COLOURS)]


def limit_line(axes, value, label, vertical=False, left=False):
    draw = axes.axvline if vertical else axes.axhline
    draw(value, color="0.4", linestyle=(0, (4, 3)), linewidth=1.0)
    if vertical:
        place = {"xy": (value, 1.0), "xycoords": ("data", "axes fraction"), "xytext": (3, -10), "ha": "left"}
    elif left:
        place = {"xy": (0.0, value), "xycoords": ("axes fraction", "data"), "xytext": (3, 3), "ha": "left"}
    else:
        place = {"xy": (1.0, value), "xycoords": ("axes fraction", "data"), "xytext": (-3, 3), "ha": "right"}
    axes.annotate(label, **place, textcoords="offset points", fontsize=8, color="0.3",
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})


def band_span(axes):
    axes.axvspan(BAND_MIN / 1e9, BAND_MAX / 1e9, color="0.93", zorder=0)


def save(figure, path, source):
    """Writes the figure as a palette PNG whose only text is where it came from.

    A palette of 256 colours keeps a plot at about a third of its
    full-colour size. The file holds no time and no software version, so
    unchanged data give the same bytes.
    """
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    text = PngImagePlugin.PngInfo()
    text.add_text("Comment", f"Generated by measure/plots.py from {source}")
    image.save(path, format="png", pnginfo=text, optimize=True)
    return path


def draw_sparams(curves, configuration, path):
    gain = find_row(configuration, "gain")["min"]
    match = find_row(configuration, "input_match")["max"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for index, (corner, curve) in enumerate(curves.items()):
        upper.plot(curve["ghz"], curve["s21_db"], color=colour(index), label=corner)
        lower.plot(curve["ghz"], curve["s11_db"], color=colour(index))
        lower.plot(curve["ghz"], curve["s22_db"], color=colour(index), linestyle=(0, (2, 2)))
    for axes in (upper, lower):
        band_span(axes)
        axes.grid(True, color="0.85", linewidth=0.6)
    limit_line(upper, gain, f"gain at least {gain:g} dB")
    limit_line(lower, match, f"S11 at most {match:g} dB")
    upper.set_ylabel("S21, dB")
    lower.set_ylabel("S11 (solid), S22 (dashed), dB")
    lower.set_xlabel("Frequency, GHz")
    lower.set_xlim(VIEW_MIN / 1e9, VIEW_MAX / 1e9)
    upper.legend(loc="lower center", ncol=len(curves), fontsize=8)
    figure.tight_layout()
    return save(figure, path, "spec/sp/*/bigbandlna.s2p")


def draw_modes(curves, configuration, path, label, source):
    high = find_row(configuration, "gain")["min"]
    low = find_row(configuration, "gain_low")["min"]
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, curve) in enumerate(curves.items()):
        axes.plot(curve["ghz"], curve["high"], color=colour(index), label=corner)
        axes.plot(curve["ghz"], curve["low"], color=colour(index), linestyle=(0, (4, 2)))
    band_span(axes)
    axes.grid(True, color="0.85", linewidth=0.6)
    limit_line(axes, high, f"high gain at least {high:g} dB")
    limit_line(axes, low, f"low gain at least {low:g} dB")
    axes.set_ylabel(f"{label}, dB")
    axes.set_xlabel("Frequency, GHz")
    axes.set_xlim(VIEW_MIN / 1e9, VIEW_MAX / 1e9)
    corners = axes.legend(loc="lower center", ncol=len(curves), fontsize=8)
    axes.add_artist(corners)
    modes = [Line2D([], [], color="0.3", label="high gain"),
             Line2D([], [], color="0.3", linestyle=(0, (4, 2)), label="low gain")]
    axes.legend(handles=modes, loc="lower right", fontsize=8)
    figure.tight_layout()
    return save(figure, path, source)


BALUN_STYLES = [("sds21_db", "S_ds21", "solid", 1.6),
                ("s21_db", "S21", (0, (4, 2)), 0.9),
                ("s31_db", "S31", (0, (1, 1.5)), 0.9),
                ("s11_db", "S11", (0, (6, 2, 1, 2)), 0.9)]


def draw_balun(curves, configuration, path):
    gain = find_row(configuration, "gain")["min"]
    match = find_row(configuration, "input_match")["max"]
    amplitude = find_row(configuration, "amplitude_imbalance")["max"]
    phase = find_row(configuration, "phase_imbalance")["max"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, height_ratios=(3, 2))
    right = lower.twinx()
    for index, (corner, curve) in enumerate(curves.items()):
        for key, _, style, width in BALUN_STYLES:
            upper.plot(curve["ghz"], curve[key], color=colour(index), linestyle=style, linewidth=width)
        lower.plot(curve["band_ghz"], curve["amplitude_db"], color=colour(index), label=corner)
        right.plot(curve["band_ghz"], curve["phase_deg"], color=colour(index), linestyle=(0, (4, 2)))

    # S-parameters
    band_span(upper)
    upper.grid(True, color="0.85", linewidth=0.6)
    limit_line(upper, gain, f"S_ds21 at least {gain:g} dB", left=True)
    limit_line(upper, match, f"S11 at most {match:g} dB")
    upper.set_ylabel("dB")
    upper.set_xlabel("Frequency, GHz", labelpad=1)
    upper.set_xlim(VIEW_MIN / 1e9, VIEW_MAX / 1e9)
    upper.set_ylim(max(upper.get_ylim()[0], S11_FLOOR), None)
    upper.legend([Line2D([], [], color="0.3", linestyle=style, linewidth=width)
                  for _, _, style, width in BALUN_STYLES],
                 [label for _, label, _, _ in BALUN_STYLES], loc="lower center", ncol=len(BALUN_STYLES),
                 fontsize=8)

    # The phase axis is scaled so that both limits fall on the same lines.
    reach = [IMBALANCE_VIEW]
    for curve in curves.values():
        reach += [1.15 * abs(curve["amplitude_db"]).max() / amplitude, 1.15 * abs(curve["phase_deg"]).max() / phase]
    reach = max(reach)
    lower.set_ylim(-reach * amplitude, reach * amplitude)
    right.set_ylim(-reach * phase, reach * phase)
    for sign in (1, -1):
        limit_line(lower, sign * amplitude, f"{sign * amplitude:+g} dB, {sign * phase:+g} deg")
    lower.set_xlim(BAND_MIN / 1e9, BAND_MAX / 1e9)
    lower.grid(True, color="0.85", linewidth=0.6)
    lower.set_xlabel("Frequency, GHz", labelpad=1)
    lower.set_ylabel("Amplitude, dB (solid)")
    right.set_ylabel("Phase, deg (dashed)")
    lower.legend(loc="lower left", ncol=len(curves), fontsize=8)
    figure.tight_layout()
    return save(figure, path, "spec/sp/*/bigbandlna_diff.s3p")


def draw_stability(curves, configuration, path):
    k_min = find_row(configuration, "stability_k")["min"]
    b_min = find_row(configuration, "stability_b")["min"]
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for index, (corner, curve) in enumerate(curves.items()):
        left.plot(curve["ghz"], curve["k"], color=colour(index), label=corner)
        right.plot(curve["ghz"], curve["b1"], color=colour(index), label=corner)
    left.set_yscale("log")
    limit_line(left, k_min, f"K above {k_min:g}")
    limit_line(right, b_min, f"B1 above {b_min:g}")
    for axes, name in ((left, "Rollett K"), (right, "B1")):
        axes.set_xscale("log")
        axes.set_xlim(STABILITY_MIN / 1e9, STABILITY_MAX / 1e9)
        axes.set_xlabel("Frequency, GHz")
        axes.set_ylabel(name)
        axes.grid(True, which="both", color="0.88", linewidth=0.5)
    left.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path, "spec/sp/*/bigbandlna.s2p")


def draw_noise(curves, configuration, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, curve) in enumerate(curves.items()):
        axes.plot(curve["ghz"], curve["nf_db"], color=colour(index), marker=".", label=corner)
    row = find_row(configuration, "noise_figure")
    typical = find_row(configuration, "noise_figure_typical")
    limit_line(axes, row["max"], f"at most {row['max']:g} dB")
    limit_line(axes, typical["max"], f"at most {typical['max']:g} dB at tt (stretch)")
    axes.set_xlim(BAND_MIN / 1e9, BAND_MAX / 1e9)
    axes.set_ylim(0, row["max"] + 1)
    axes.set_xlabel("Frequency, GHz")
    axes.set_ylabel("Noise figure, dB")
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    return save(figure, path, "spec/nf/*/nf_noise.txt")


def draw_wake(phases, configuration, path):
    limit = find_row(configuration, "wake_up")["max"]
    figure, axes = plt.subplots(figsize=SIZE)
    top = max(phase["settled_db"] for phase in phases)
    for index, phase in enumerate(phases):
        settled = phase["settled_db"]
        axes.axhspan(settled - 1, settled + 1, color="0.9", linewidth=0, zorder=0)
        axes.plot(phase["time_ns"], phase["gain_db"], color=colour(index + 1), linewidth=1.2,
                  linestyle="solid" if index == 0 else (0, (3, 2)),
                  label=f"{phase['label']}, wake {phase['wake_ns']:.2f} ns")
    limit_line(axes, limit, f"wake-up limit {limit:g} ns", vertical=True)
    axes.set_xlim(min(phase["time_ns"][0] for phase in phases), max(phase["time_ns"][-1] for phase in phases))
    axes.set_ylim(top - WAKE_VIEW, top + 3)
    axes.set_xlabel("Time after en, ns")
    axes.set_ylabel("Gain at 18 GHz, dB (1 dB band shaded)")
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    return save(figure, path, "spec/wake/tt*/wake_envelope.txt")


def draw_compression(records, configuration, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for index, (corner, columns) in enumerate(records.items()):
        left.plot(columns["pin_dbm"], columns["pout_dbm"], color=colour(index), label=corner)
        right.plot(columns["pin_dbm"], columns["gain_db"], color=colour(index), label=corner)
    left.set_ylabel("Output power, dBm")
    right.set_ylabel("Gain, dB")
    for axes in (left, right):
        axes.set_xlabel("Input power, dBm")
        axes.grid(True, color="0.85", linewidth=0.6)
    right.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path, "the model's records (model_compression.csv)")


def draw_iip3_band(records, configuration, path):
    limit = find_row(configuration, "iip3")["min"]
    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, columns) in enumerate(records.items()):
        axes.plot(columns["freq_ghz"], columns["iip3_dbm"], color=colour(index), marker=".", label=corner)
    limit_line(axes, limit, f"iip3 limit, at least {limit:g} dBm")
    axes.set_xlabel("Frequency, GHz")
    axes.set_ylabel("IIP3, dBm")
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.legend(fontsize=8)
    figure.tight_layout()
    return save(figure, path, "the model's records (model_iip3_band.csv)")


#---- plots --------------------------------------------------------------------
def plot_sparams(run, records, configuration, path):
    data = sparams_data(run, corner_names(configuration))
    return draw_sparams(sparams_curves(data), configuration, path)


def plot_stability(run, records, configuration, path):
    data = sparams_data(run, corner_names(configuration))
    return draw_stability(stability_curves(data), configuration, path)


def plot_noise(run, records, configuration, path):
    return draw_noise(noise_data(run, corner_names(configuration)), configuration, path)


def plot_wake(run, records, configuration, path):
    return draw_wake(wake_data(run), configuration, path)


def plot_compression(run, records, configuration, path):
    data = read_records(pathlib.Path(records) / "model_compression.csv", COMPRESSION_COLUMNS)
    return draw_compression(data, configuration, path)


def plot_iip3_band(run, records, configuration, path):
    data = read_records(pathlib.Path(records) / "model_iip3_band.csv", IIP3_BAND_COLUMNS)
    return draw_iip3_band(data, configuration, path)


def plot_modes(run, records, configuration, path):
    data = mode_data(run, corner_names(configuration), "bigbandlna", 2)
    return draw_modes(mode_curves(data), configuration, path, "S21", "spec/sp_low/*/bigbandlna_*.s2p")


def plot_modes_diff(run, records, configuration, path):
    data = mode_data(run, corner_names(configuration), "bigbandlna_diff", 3)
    return draw_modes(mode_curves(data), configuration, path, "S_ds21",
                      "spec/sp_low/*/bigbandlna_diff_*.s3p")


def plot_balun(run, records, configuration, path):
    return draw_balun(balun_curves(balun_data(run, corner_names(configuration))), configuration, path)


PLOTS = {
    "sparams":           plot_sparams,
    "sparams_modes":     plot_modes,
    "stability":         plot_stability,
    "noise_figure":      plot_noise,
    "wake":              plot_wake,
    "model_compression": plot_compression,
    "model_iip3_band":   plot_iip3_band,
}

DIFF_PLOTS = {
    "sparams_diff":      plot_balun,
    "sparams_modes_diff": plot_modes_diff,
}


#---- command line -------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", help="folder of a signoff run, holding spec/")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    parser.add_argument("--config", default=CONFIG, help="configuration of the run")
    parser.add_argument("--records", default=RECORDS, help="folder of the model's record files")
    parser.add_argument("--diff-run", help="folder of the differential version's signoff run")
    parser.add_argument("--diff-config", help=f"configuration of the differential run ({DIFF_CONFIG})")
    parser.add_argument("--only", help="comma-separated plots, all by default: "
                                       + ", ".join([*PLOTS, *DIFF_PLOTS]))
    arguments = parser.parse_args(argv)

    if arguments.diff_config is not None and arguments.diff_run is None:
        parser.error("--diff-config needs --diff-run")
    known = {**PLOTS, **DIFF_PLOTS} if arguments.diff_run is not None else PLOTS
    names = list(known) if arguments.only is None else [name for name in arguments.only.split(",") if name]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        needs = [name for name in unknown if name in DIFF_PLOTS]
        if needs:
            parser.error(f"plots {', '.join(needs)} need --diff-run")
        parser.error(f"unknown plots {', '.join(unknown) or '(none given)'}; the plots are "
                     f"{', '.join([*PLOTS, *DIFF_PLOTS])}")

    try:
        run = pathlib.Path(arguments.run_folder)
        if not run.is_dir():
            raise MeasurementError(f"{run}: no such run folder")
        configuration = read_configuration(arguments.config)

        # The differential run is checked before any plot is drawn.
        if arguments.diff_run is not None:
            diff_run = pathlib.Path(arguments.diff_run)
            if not diff_run.is_dir():
                raise MeasurementError(f"{diff_run}: no such run folder")
            if not (diff_run / "spec" / "values.csv").is_file():
                raise MeasurementError(f"{diff_run / 'spec' / 'values.csv'}: no such file")
            diff_configuration = read_configuration(arguments.diff_config or DIFF_CONFIG)

        out = pathlib.Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in names:
            if name in DIFF_PLOTS:
                DIFF_PLOTS[name](diff_run, arguments.records, diff_configuration, out / f"{name}.png")
            else:
                PLOTS[name](run, arguments.records, configuration, out / f"{name}.png")
    except MeasurementError as error:
        print(f"measure.plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
