# ==============================================================================
# level_shifter.py  Drawn 1.2 V to 2.5 V level shifter
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, db  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/level_shifter.gds"
STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

#---- layers and rows ----------------------------------------------------------
ACTIV, POLY, CONT, PSD, NWELL, THICK_OX = 1, 5, 6, 14, 31, 44

NMOS_Y     = 1.2                    # bottom of the NMOS actives
NMOS_TOP   = NMOS_Y + 4.0
PMOS_Y     = 8.9                    # bottom of the PMOS actives
PMOS_TOP   = PMOS_Y + 4.0
NMOS_STRAP = NMOS_TOP + 0.3         # gate straps in the channel
PMOS_STRAP = PMOS_Y - 0.6
VDD_RAIL   = (13.75, 14.25)
TOP        = 14.4

# channel tracks on Metal2, centres
IN_B, IN, SET_B, SET = 6.2, 6.8, 7.4, 8.0
OUT_TRACK, OUT_B_TRACK = 6.2, 6.8

# column origins; the latch halves mirror about the middle of A and B
LATCH_A = 3.0
LATCH_B = LATCH_A + 4.52
INVERTER_OUT = LATCH_B + 0.9
INVERTER_OUT_B = INVERTER_OUT + 2.5
WIDTH = INVERTER_OUT_B + 2.53

drawing = Drawing("level_shifter")
rect, wire, cuts, pin, label = drawing.rect, drawing.wire, drawing.cuts, drawing.pin, drawing.label


def transistor(pcell, origin, side, offset, y, **params):
    """A kit MOS PCell at offset from a column origin, mirrored when side is -1."""
    drawing.device(pcell, origin + side * offset, y, rotate=2 if side < 0 else 0, mirror=side < 0, **params)


def span(origin, side, u1, u2):
    a, b = origin + side * u1, origin + side * u2
    return min(a, b), max(a, b)


def gate(origin, side, pad, last, fingers, edge, strap):
    """Fingers carried from the active edge to a poly strap, contacted at pad."""
    for u1, u2 in fingers:
        x1, x2 = span(origin, side, u1, u2)
        rect(POLY, x1, min(edge, strap), x2, max(edge, strap + 0.3))
    x1, x2 = span(origin, side, pad, last)
    rect(POLY, x1, strap, x2, strap + 0.3)
    x1, x2 = span(origin, side, pad, pad + 0.3)
    rect(CONT, x1 + 0.07, strap + 0.07, x2 - 0.07, strap + 0.23)


def via(x, y):
    """Via1 centred at x, y with its Metal1 landing; the track gives the Metal2."""
    wire(1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    cuts(1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def strip(origin, side, u, y1, y2):
    x1, x2 = span(origin, side, u, u + 0.16)
    wire(1, x1, y1, x2, y2)


def track(y, x1, x2):
    wire(2, x1, y - 0.15, x2, y + 0.15)


#---- input inverter ------------------------------------------------------------
# The kit's own sg13g2_inv_1, copied from its library and placed whole. Its
# rails sit on vss and vddl, so the block's vss rail runs through it.
library = db.Layout()
library.read(STDCELLS)
inverter = drawing.layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))
drawing.top.insert(db.DCellInstArray(inverter.cell_index(), db.DTrans(0.24, 0.22)))

wire(1, 0.0, 0.0, WIDTH, 0.44)
pin(1, "vss", 0.0, 0.0, 1.0, 0.44)
pin(1, "vddl", 0.24, 3.78, 1.68, 4.22)

# A pad up to the in track, Y strip up to the in_b track
via(0.71, 1.905)
wire(2, 0.58, 1.76, 0.84, IN + 0.15)
pin(2, "in", 0.58, 1.76, 0.84, 2.3)
via(1.21, 2.9)
wire(2, 1.085, 2.75, 1.335, IN_B + 0.15)
label(1, "in_b", 1.21, 2.0)

#---- latch and pull-downs -------------------------------------------------------
# Each half is a pull-down with its load above it, the drains joined by one
# straight Metal1 line. Half B is half A mirrored about the latch's middle.
for origin, side, name, pull_down_gate, load_gate, drain_track in (
        (LATCH_A, 1, "set_b", IN, SET, SET_B),
        (LATCH_B, -1, "set", IN_B, SET_B, SET)):
    transistor("nmosHV", origin, side, 0.0, NMOS_Y, w="8u", l="0.45u", ng=2)
    transistor("pmosHV", origin, side, -0.1, PMOS_Y, w="1u", l="0.55u", ng=1)

    # pull-down: sources to vss, gate contacted over the outer source
    strip(origin, side, 0.07, 0.3, NMOS_Y)
    strip(origin, side, 1.73, 0.3, NMOS_Y)
    gate(origin, side, 0.0, 1.62, ((0.34, 0.79), (1.17, 1.62)), NMOS_TOP, NMOS_STRAP)
    x1, x2 = span(origin, side, 0.0, 0.3)
    wire(1, x1, NMOS_STRAP, x2, pull_down_gate + 0.15)
    via((x1 + x2) / 2, pull_down_gate)

    # load: source to vdd, gate contacted under it
    strip(origin, side, -0.03, PMOS_Y + 1.0, VDD_RAIL[0] + 0.1)
    gate(origin, side, -0.35, 0.79, ((0.24, 0.79),), PMOS_Y, PMOS_STRAP)
    x1, x2 = span(origin, side, -0.35, -0.05)
    wire(1, x1, load_gate - 0.15, x2, PMOS_STRAP + 0.3)
    via((x1 + x2) / 2, load_gate)

    # drains
    x1, x2 = span(origin, side, 0.9, 1.06)
    wire(1, x1, NMOS_TOP, x2, PMOS_Y)
    via((x1 + x2) / 2, drain_track)
    label(1, name, (x1 + x2) / 2, (NMOS_TOP + PMOS_Y) / 2)

#---- output inverters -------------------------------------------------------------
for origin, name, gate_track, out_track in (
        (INVERTER_OUT, "out", SET_B, OUT_TRACK),
        (INVERTER_OUT_B, "out_b", SET, OUT_B_TRACK)):
    transistor("nmosHV", origin, 1, 0.0, NMOS_Y, w="4u", l="0.45u", ng=1)
    transistor("pmosHV", origin, 1, 0.05, PMOS_Y, w="8u", l="0.4u", ng=2)
    strip(origin, 1, 0.07, 0.3, NMOS_Y)
    strip(origin, 1, 0.12, PMOS_TOP, VDD_RAIL[0] + 0.1)
    strip(origin, 1, 1.68, PMOS_TOP, VDD_RAIL[0] + 0.1)

    # both gates on one Metal1 line
    gate(origin, 1, 0.0, 0.79, ((0.34, 0.79),), NMOS_TOP, NMOS_STRAP)
    gate(origin, 1, 0.05, 1.57, ((0.39, 0.79), (1.17, 1.57)), PMOS_Y, PMOS_STRAP)
    wire(1, origin, NMOS_STRAP, origin + 0.35, PMOS_STRAP + 0.3)
    via(origin + 0.175, gate_track)

    wire(1, origin + 0.9, NMOS_TOP, origin + 1.06, PMOS_Y)
    via(origin + 0.98, out_track)
    track(out_track, origin + 0.85, WIDTH)
    pin(2, name, WIDTH - 0.6, out_track - 0.15, WIDTH, out_track + 0.15)

#---- channel tracks ------------------------------------------------------------------
track(IN, 0.58, LATCH_A + 0.35)
track(IN_B, 1.085, LATCH_B + 0.08)
track(SET_B, LATCH_A + 0.85, INVERTER_OUT + 0.38)
track(SET, LATCH_A - 0.4, INVERTER_OUT_B + 0.38)

#---- wells, implant, thick oxide and taps ---------------------------------------------
# One thick-oxide sheet and one NWell cover every device, which keeps the
# PCells' own shapes from leaving narrow gaps between columns.
rect(THICK_OX, LATCH_A - 0.97, NMOS_Y - 0.52, WIDTH, PMOS_TOP + 0.62)
rect(NWELL, LATCH_A - 0.97, PMOS_Y - 0.62, WIDTH, TOP)
rect(PSD, LATCH_A - 0.53, PMOS_Y - 0.4, INVERTER_OUT_B + 2.09, PMOS_TOP + 0.4)

# substrate ties along vss, clear of the inverter's implant
drawing.device("ptap1", 2.1, 0.07, w=f"{WIDTH - 2.4:.3f}u", l="0.3u")

# well ties under vdd, outside the thick oxide. They are drawn here because
# the kit's ntap1 PCell adds nBuLay.
tie = (LATCH_A - 0.73, 13.85, WIDTH - 0.24, 14.15)
rect(ACTIV, *tie)
count = int((tie[2] - tie[0] - 0.14 + 0.18) // 0.34)
start = (tie[0] + tie[2] - count * 0.34 + 0.18) / 2
for k in range(count):
    rect(CONT, start + k * 0.34, 13.92, start + k * 0.34 + 0.16, 14.08)
wire(1, LATCH_A - 0.97, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
pin(1, "vdd", LATCH_A - 0.97, VDD_RAIL[0], LATCH_A + 0.03, VDD_RAIL[1])

drawing.write(OUT)
