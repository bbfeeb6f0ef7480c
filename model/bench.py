#!/usr/bin/env python3
# ==============================================================================
# bench.py  Model fit on the transistors, then the model itself
# ==============================================================================
"""The model bench of signoff/bigbandlna.toml, one corner a run.

signoff runs it in the project root with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. The transistor decks are the project's own benches
(tone, tone_step, sp, nf, settle and two_tone), each written out with the
corner's header and the cells signoff netlisted, so the extracted core is
used where it is drawn. The fitted card then goes into
benches/model_check.sp and model_wake.sp. The transistors' two-tone run
fits nothing; it is only compared with the model's.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.common import MeasurementError
from measure.iip3 import (fit_single_tone, iip3_dbm, quadrature_ratio, tone_gains,
                          two_tone_figures)
from measure.model import (envelope_coefficient, fit_envelope_step, instantaneous_a3,
                           nf_db_at, read_settle, s21_db_at, settle_constants, step_gain,
                           thevenin_coefficients, write_parameters)

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CIRCUIT = ROOT / "circuit"
STDCELL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TONE_WINDOW     = (1e-9, 2e-9)
TWO_TONE_WINDOW = (1e-9, 5e-9)
TONE_SPACING    = 0.5e9
SETTLED_FROM    = 150e-9
STEP_AT         = 2e-9
ENVELOPE_WINDOW = (0.25e-9, 6e-9)


class BenchError(Exception):
    """A simulation or an input of the bench that failed."""


#---- netlist of the whole circuit -----------------------------------------------
def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match.group(0)


def circuit_netlist(netlist_path):
    """signoff's cells, the kit's standard cells they lack, and the top level."""
    cells = Path(netlist_path).read_text()
    top = subcircuit((CIRCUIT / "bigbandlna.sp").read_text(), "bigbandlna")

    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", cells, re.I | re.M)}
    needed = {name.lower() for name in re.findall(r"\b(sg13g2_\w+)\s*$", top, re.I | re.M)}
    library = STDCELL.read_text() if needed - defined else ""
    kit_cells = [subcircuit(library, name) for name in sorted(needed - defined)]
    return "\n".join([cells, *kit_cells, top])


def flatten(path, substitutions):
    """A bench's lines with its includes of benches/ inlined and of circuit/ dropped.

    An include of a file that the bench writes in its run folder stays.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        target = (Path(path).parent / match.group(1)).resolve() if match else None
        if target and target.parent == CIRCUIT:
            continue
        if target and target.parent == BENCHES and target.is_file():
            lines += flatten(target, substitutions)
            continue
        for pattern, replacement in substitutions:
            line = re.sub(pattern, replacement, line)
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(folder, name, bench, header, substitutions=()):
    body = flatten(BENCHES / bench, substitutions)
    deck = [body[0], f".include {header}", ".include circuit.spice", *body[1:]]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


#---- ngspice ------------------------------------------------------------------
ERROR_LINE = re.compile(r"^\s*(error\b|.*\bfailed!|.*timestep too small)", re.IGNORECASE)


def simulate(folder, deck, outputs):
    """Run one deck in batch mode; every output file must be written anew."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    if status != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice exit {status}; "
                         f"{errors[0] if errors else 'see ' + log.name}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck.name}: {output} was not written")
    return text


def printed(text, name, source):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source}: {len(values)} lines '{name} = value', expected one")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{source}: {name} = {values[0]} is not a number") from None


#---- the bench ----------------------------------------------------------------
def run(folder, header, netlist, osdi, frequency):
    (folder / "circuit.spice").write_text(circuit_netlist(netlist))
    tone_frequency = [(r"^\.param fin\s*=.*$", f".param fin   = {frequency:.6g}")]

    # transistors
    deck = write_deck(folder, "fit_tone", "tone.sp", header, tone_frequency)
    tone_files = [f"tone_{level}.txt" for level in (1, 2, 3)]
    simulate(folder, deck, tone_files)
    vin, gain = tone_gains([folder / name for name in tone_files], frequency, *TONE_WINDOW)
    b1, b3 = fit_single_tone(vin, vin * abs(gain))
    a1, a3_fit = thevenin_coefficients(b1, b3, frequency)
    a3_quadrature_fit = a1 * quadrature_ratio(vin, gain)

    # The step's grid is 40 points a cycle at any frequency, because the
    # gain is read cycle by cycle. The first cycles after the step hold the
    # step's own edge, so the fit starts 0.25 ns later.
    grid = [(r"1\.38888888889p", f"{1 / (40 * frequency):.12g}")]
    deck = write_deck(folder, "fit_step", "tone_step.sp", header, tone_frequency + grid)
    simulate(folder, deck, ["tone_step_1.txt", "tone_step_2.txt"])
    delay, relative, before, after = step_gain(
        folder / "tone_step_1.txt", folder / "tone_step_2.txt", frequency, STEP_AT)
    _, (c_fast, tau_envelope), (c_slow, tau_drift) = fit_envelope_step(
        delay, relative, *ENVELOPE_WINDOW)
    envelope = envelope_coefficient(c_fast, a1, before, after)
    drift = envelope_coefficient(c_slow, a1, before, after)

    # envelope parts settled in the single tone's window
    a3, a3_quadrature = a3_fit, a3_quadrature_fit
    for coefficient, tau in ((envelope, tau_envelope), (drift, tau_drift)):
        a3 = instantaneous_a3(a3, coefficient.real, tau, TONE_WINDOW)
        a3_quadrature = instantaneous_a3(a3_quadrature, coefficient.imag, tau, TONE_WINDOW)

    deck = write_deck(folder, "fit_sp", "sp.sp", header)
    simulate(folder, deck, ["bigbandlna.s2p"])
    s21_db = s21_db_at(folder / "bigbandlna.s2p", frequency)

    deck = write_deck(folder, "fit_nf", "nf.sp", header)
    simulate(folder, deck, ["nf_noise.txt"])
    nf_db = nf_db_at(folder / "nf_noise.txt", frequency)

    deck = write_deck(folder, "fit_settle", "settle.sp", header)
    simulate(folder, deck, ["settle.txt"])
    time, t_en, t_boost_end, first, second = read_settle(folder / "settle.txt")
    tau_boost, tau_settle = settle_constants(
        time, first, second, t_en, t_boost_end, SETTLED_FROM)

    low, high = frequency - TONE_SPACING / 2, frequency + TONE_SPACING / 2
    tones = [(r"^\.param flow\s*=.*$", f".param flow  = {low:.6g}"),
             (r"^\.param fhigh\s*=.*$", f".param fhigh = {high:.6g}")]
    deck = write_deck(folder, "fit_two_tone", "two_tone.sp", header, tones)
    simulate(folder, deck, ["two_tone.txt"])
    transistors = two_tone_figures(folder / "two_tone.txt", low, high, *TWO_TONE_WINDOW)

    # the fitted model
    card = (f".model bigbandlna_fit bigbandlna_model a1={a1:.6g} a3={a3:.6g} "
            f"a3_quadrature={a3_quadrature:.6g} a_envelope={envelope.real:.6g} "
            f"a_envelope_quadrature={envelope.imag:.6g} tau_envelope={tau_envelope:.6g} "
            f"a_drift={drift.real:.6g} a_drift_quadrature={drift.imag:.6g} "
            f"tau_drift={tau_drift:.6g} f_carrier={frequency:.6g} "
            f"nf_db={nf_db:.6g} tau_boost={tau_boost:.6g} tau_settle={tau_settle:.6g}\n"
            f".param t_boost={t_boost_end - t_en:.6g}\n")
    (folder / "model_card.spice").write_text(card)
    shutil.copyfile(osdi, folder / "model.osdi")
    deck = folder / "model_check.sp"
    deck.write_text("\n".join(flatten(BENCHES / "model_check.sp", tones)) + "\n")
    text = simulate(folder, deck, ["model_two_tone.txt"])
    model_s21_db = printed(text, "model_s21_db", deck.name)
    model_nf_db = printed(text, "model_nf_db", deck.name)

    deck = folder / "model_wake.sp"
    deck.write_text((BENCHES / "model_wake.sp").read_text())
    model_wake_ns = printed(simulate(folder, deck, []), "model_wake_ns", deck.name)
    two_tone = two_tone_figures(folder / "model_two_tone.txt", low, high, *TWO_TONE_WINDOW)

    parameters = {
        "a1":              (a1, "V/V"),
        "a3":              (a3, "1/V^2"),
        "a3_quadrature":   (a3_quadrature, "1/V^2"),
        "a_envelope":      (envelope.real, "1/V^2"),
        "a_envelope_quadrature": (envelope.imag, "1/V^2"),
        "tau_envelope_ns": (tau_envelope * 1e9, "ns"),
        "a_drift":         (drift.real, "1/V^2"),
        "a_drift_quadrature": (drift.imag, "1/V^2"),
        "tau_drift_ns":    (tau_drift * 1e9, "ns"),
        "nf_db":           (nf_db, "dB"),
        "tau_boost_ns":    (tau_boost * 1e9, "ns"),
        "tau_settle_ns":   (tau_settle * 1e9, "ns"),
        "t_boost_ns":      ((t_boost_end - t_en) * 1e9, "ns"),
        "gain_db":         (model_s21_db, "dB"),
        "iip3_dbm":        (two_tone["iip3_dbm"], "dBm"),
        "wake_ns":         (model_wake_ns, "ns"),
    }
    write_parameters(folder / "model_parameters.csv", parameters)

    return {
        "iip3_dbm":          two_tone["iip3_dbm"],
        "two_tone_iip3_dbm": transistors["iip3_dbm"],
        "iip3_gap_db":       abs(two_tone["iip3_dbm"] - transistors["iip3_dbm"]),
        "gain_error_db":     abs(model_s21_db - s21_db),
        "gain_db":           model_s21_db,
        "s21_db":            s21_db,
        "nf_db":             model_nf_db,
        "nf_transistor_db":  nf_db,
        "wake_ns":           model_wake_ns,
        "tone_iip3_dbm":     iip3_dbm(b1, b3),
        "a1":                a1,
        "a3":                a3,
        "a3_fit":            a3_fit,
        "a3_quadrature":     a3_quadrature,
        "a3_quadrature_fit": a3_quadrature_fit,
        "a_envelope":        envelope.real,
        "a_envelope_quadrature": envelope.imag,
        "tau_envelope_ns":   tau_envelope * 1e9,
        "a_drift":           drift.real,
        "a_drift_quadrature": drift.imag,
        "tau_drift_ns":      tau_drift * 1e9,
        "tau_boost_ns":      tau_boost * 1e9,
        "tau_settle_ns":     tau_settle * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model/bench.py", description=__doc__.splitlines()[0])
    parser.add_argument("--frequency", type=float, default=18e9, help="tone, Hz")
    parser.add_argument("--osdi", default=str(ROOT / "build/model/bigbandlna.osdi"),
                        help="compiled model")
    arguments = parser.parse_args(argv)

    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"model/bench.py: error: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    if not Path(arguments.osdi).is_file():
        print(f"model/bench.py: error: no compiled model {arguments.osdi} (make model)", file=sys.stderr)
        return 2

    try:
        figures = run(Path(folder), header, netlist, arguments.osdi, arguments.frequency)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model/bench.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
