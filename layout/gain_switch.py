# ==============================================================================
# gain_switch.py  Drawn gain switch: copy, follower and hold of casc_lo
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL, Drawing, db, grid, port_tracks  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gain_switch.gds"

GATPOLY, CONT, NWELL, TGO = 5, 6, 31, 44

drawing = Drawing("gain_switch")
rect, wire, cuts, stack, pin, label = (drawing.rect, drawing.wire, drawing.cuts,
                                       drawing.stack, drawing.pin, drawing.label)
device, onto = drawing.device, drawing.onto

#---- channel ------------------------------------------------------------------
# Every net runs on a Metal3 track along the bottom. Devices drop to their
# tracks on Metal2 stems from below them, or on Metal4 from above them.
NETS = [("vss", 1.2), ("vdda", 1.2), ("pgate", 0.6), ("half", 0.6), ("lo_hv", 0.6),
        ("lo_hv_b", 0.6), ("casc_lo", 0.6), ("half_buf", 0.6), ("copy_off", 0.6),
        ("hold_off", 0.6), ("hold_b", 0.6), ("hold", 0.6), ("nand_a", 0.6),
        ("nand_b", 0.6), ("copy_drain", 0.6), ("tail_feed", 0.6), ("tail", 0.6),
        ("sink_gate", 0.6), ("spill", 0.6), ("hold_mid", 0.6), ("kick", 0.6)]
PORTS = ["vdda", "pgate", "half", "lo_hv", "lo_hv_b", "casc_lo"]
PROBED = ["half_buf", "copy_off", "hold_off", "hold", "tail", "sink_gate", "kick"]
TRACK, SPAN = {}, {}
level = 2.0
for net, width in NETS:
    TRACK[net] = (level, level + width)
    SPAN[net] = [1e9, -1e9]
    level += width + 0.6
STEMS = []                     # Metal2 stems: x1, x2 and lower end
Y = level + 1.9                # lower edge of the device row


def stem(net, metal, x1, x2, y):
    """A vertical wire from height y down to the net's track, with its via."""
    low, high = TRACK[net]
    wire(metal, x1, low, x2, y)
    cuts(2 if metal == 2 else 3, x1, low, x2, high)
    SPAN[net] = [min(SPAN[net][0], x1), max(SPAN[net][1], x2)]
    if metal == 2:
        STEMS.append((x1, x2, low))


def metal1(cell, x, y):
    """Metal1 boxes of a placed cell."""
    region = db.Region(cell.begin_shapes_rec(drawing.layout.layer(METAL[1], 0))).merged()
    boxes = [shape.bbox().to_dtype(drawing.layout.dbu) for shape in region.each()]
    return [(x + b.left, y + b.bottom, x + b.right, y + b.top) for b in boxes]


#---- devices on the channel ---------------------------------------------------
def mos(kind, x, nets, gate, width, length, fingers=1):
    """A MOS with its strips alternating between two nets, from the left.

    Even strips join on a Metal2 bus over the device and odd strips on a
    Metal3 bus above that; both drop to the channel on Metal4 at the right.
    The gate fingers join on a poly bar under the device.
    """
    pitch = length + 0.38
    device(kind, x, Y, w=f"{grid(width * fingers):g}u", l=f"{length:g}u", ng=str(fingers))
    top = Y + width
    right = x + fingers * pitch + 0.3
    buses = [(top + 0.5, top + 1.1), (top + 1.6, top + 2.2)]

    # strips up to their buses
    for k in range(fingers + 1):
        xs = x + 0.07 + k * pitch
        low, high = buses[k % 2]
        wire(1, xs, top - 0.5, xs + 0.16, high)
        wire(1, xs - 0.08, low, xs + 0.24, high)
        cuts(1, xs - 0.08, low, xs + 0.24, high)
        if k % 2:
            wire(2, xs - 0.08, low, xs + 0.24, high)
            cuts(2, xs - 0.08, low, xs + 0.24, high)
    wire(2, x - 0.01, buses[0][0], right + 1.0, buses[0][1])
    wire(3, x + pitch - 0.01, buses[1][0], right + 2.0, buses[1][1])
    stack(2, 4, right + 0.4, buses[0][0], right + 1.0, buses[0][1])
    stem(nets[0], 4, right + 0.4, right + 1.0, buses[0][1])
    stack(3, 4, right + 1.4, buses[1][0], right + 2.0, buses[1][1])
    stem(nets[1], 4, right + 1.4, right + 2.0, buses[1][1])

    # gate bar, one contact a finger
    rect(GATPOLY, x + 0.34, Y - 0.8, x + 0.34 + (fingers - 1) * pitch + length, Y - 0.15)
    for k in range(fingers):
        xc = x + 0.34 + k * pitch + length / 2
        rect(CONT, xc - 0.08, Y - 0.63, xc + 0.08, Y - 0.47)
    wire(1, x, Y - 0.9, right, Y - 0.35)
    cuts(1, x, Y - 0.9, x + 0.6, Y - 0.35)
    stem(gate, 2, x, x + 0.6, Y - 0.35)
    return right + 2.0


def tap(kind, x, height, net):
    """A substrate or well tie of one um, on Metal2 down to its track."""
    device(kind, x, Y, w="1u", l=f"{height:g}u")
    wire(1, x, Y, x + 1.0, Y + height)
    wire(2, x, Y, x + 1.0, Y + 1.2)
    cuts(1, x, Y, x + 1.0, Y + 1.2)
    stem(net, 2, x, x + 1.0, Y + 1.2)


def ptap(x, height):
    """A substrate tie on Metal1 straight down to the vss rail."""
    device("ptap1", x, Y, w="1u", l=f"{height:g}u")
    wire(1, x, 0.0, x + 1.0, Y + height)


def npn(x, y, collector, base, emitter):
    """An npn13G2 with one emitter, its terminals dropped to the channel."""
    device("npn13G2", x, y, Nx=1)

    # collector from the left end of its strip, on Metal4
    wire(1, x - 2.75, y + 1.01, x - 0.9, y + 1.25)
    wire(1, x - 2.75, y + 1.0, x - 1.85, y + 1.9)
    stack(1, 4, x - 2.75, y + 1.0, x - 1.85, y + 1.9)
    stem(collector, 4, x - 2.75, x - 1.85, y + 1.9)

    # base from the right end of its strip
    wire(1, x + 0.9, y - 1.26, x + 2.75, y - 1.02)
    wire(1, x + 1.85, y - 1.9, x + 2.75, y - 1.02)
    cuts(1, x + 1.85, y - 1.9, x + 2.75, y - 1.02)
    stem(base, 2, x + 1.85, x + 2.75, y - 1.02)

    # emitter straight down from its Metal2
    stem(emitter, 2, x - 0.4, x + 0.4, y)
    return x + 3.35


def resistor(x, y, nets, **params):
    """An rppd with both terminals at its lower end, dropped to the channel."""
    cell = device("rppd", x, y, **params)
    ends = sorted(metal1(cell, x, y))
    for (x1, y1, x2, y2), net in zip(ends, nets):
        wire(1, x1, y1 - 1.1, x2, y2)
        cuts(1, x1, y1 - 1.1, x2, y1 - 0.3)
        stem(net, 2, x1, x2, y1 - 0.3)
    return x + drawing.extent(cell, 1)[2]


def capacitor(x, y, side, top_net, bottom_net):
    """A MIM with both plates dropped to the channel on Metal4."""
    plate = drawing.mim(x, y, side)
    wire(5, x + 2.0, y - 2.6, x + 4.0, y)
    stack(4, 5, x + 2.0, y - 2.6, x + 4.0, y - 0.6)
    stem(bottom_net, 4, x + 2.4, x + 3.2, y - 2.6)
    onto(plate, x1=plate[2] - 2.4, y2=plate[1] + 2.4)
    wire(7, plate[2] - 2.4, plate[1], x + side + 4.9, plate[1] + 2.4)
    stack(4, 7, x + side + 2.4, plate[1], x + side + 4.9, plate[1] + 2.4)
    stem(top_net, 4, x + side + 2.9, x + side + 3.7, plate[1])
    return x + side + 4.9


TIE = None                     # a tie between devices of a row


def well(row, net, x):
    """PMOS devices in one NWell and thick-oxide box, with ties on net."""
    left, right = x, x
    for item in row:
        if item is TIE:
            tap("ntap1", x + 0.3, 10.0, net)
            x += 2.5
            continue
        nets, gate, width, length, fingers = item
        x = mos("pmosHV", x, nets, gate, width, length, fingers)
        right = x - 2.0
        x += GAP
    rect(NWELL, left - 0.62, Y - 0.62, x - 0.5, Y + 10.62)
    rect(TGO, left + 2.5 - 0.62, Y - 0.62, right + 0.62, Y + 10.62)
    return x


#---- floor plan -----------------------------------------------------------------
# One row over the channel, from the left: resistors and the replica, the
# NMOS devices, the PMOS devices on vdda, the input pair in its own well, the
# capacitors on half and the kick's. Coordinates are um from the lower left.
GAP = 1.2
x = 1.0

#---- resistors and replica --------------------------------------------------------
ptap(x, 6.0)
x = resistor(x + 2.5, Y + 0.5, ["casc_lo", "half_buf"], w="1u", l="37.755u", b=9) + 2.0
x = resistor(x, Y + 0.5, ["hold_mid", "half"], w="1u", l="22.6u", b=3) + 2.0
x = resistor(x, Y + 0.5, ["kick", "vss"], w="1u", l="37.755u", b=3) + 2.0
ptap(x, 7.11)
x = npn(x + 4.75, Y + 3.5, "casc_lo", "casc_lo", "half_buf") + 1.4
ptap(x, 8.0)
x += 3.5

#---- NMOS row -----------------------------------------------------------------------
# The diode of the 1 : 6 mirror stands next to its sink, and the second
# diode at the sink's other end. Ties break the rows so that no diffusion
# is more than 20 um from one (LU.a, LU.b).
N_ROW = [(["spill", "vss"], "spill", 8, 1, 1), (["vss", "half_buf"], "sink_gate", 8, 1, 6),
         (["sink_gate", "vss"], "sink_gate", 8, 1, 1), TIE,
         (["sink_gate", "vss"], "copy_off", 1, 0.45, 1), (["copy_off", "nand_a"], "lo_hv", 1, 2, 1),
         (["nand_a", "vss"], "hold_off", 1, 2, 1), (["hold_b", "nand_b"], "lo_hv_b", 1, 0.45, 1), TIE,
         (["nand_b", "vss"], "copy_off", 1, 0.45, 1), (["hold", "vss"], "hold_b", 1, 0.45, 1),
         (["hold_off", "vss"], "hold", 1, 0.45, 1), (["casc_lo", "hold_mid"], "hold", 2, 0.45, 1), TIE,
         (["casc_lo", "half"], "kick", 5, 0.45, 4), TIE]
N_LEFT = x
for item in N_ROW:
    if item is TIE:
        ptap(x + 0.3, 8.0)
        x += 2.5
        continue
    nets, gate, width, length, fingers = item
    x = mos("nmosHV", x, nets, gate, width, length, fingers) + GAP
rect(TGO, N_LEFT - 0.62, Y - 0.62, x - 2.5 - GAP - 2.0 + 0.62, Y + 8.62)
x += 2.5


#---- PMOS rows ------------------------------------------------------------------------
P_ROW = [TIE, (["vdda", "copy_off"], "lo_hv", 1, 0.4, 1), (["vdda", "copy_off"], "hold_off", 1, 0.4, 1),
         (["vdda", "hold_b"], "lo_hv_b", 1, 0.4, 1), (["vdda", "hold_b"], "copy_off", 1, 0.4, 1),
         (["vdda", "hold"], "hold_b", 0.5, 2, 1), (["vdda", "hold_off"], "hold", 0.5, 2, 1), TIE,
         (["casc_lo", "hold_mid"], "hold_off", 2, 0.4, 1), (["tail_feed", "tail"], "copy_off", 4, 0.4, 1),
         (["copy_drain", "casc_lo"], "copy_off", 5, 0.4, 2), (["vdda", "tail_feed"], "pgate", 8.405, 1, 5), TIE,
         (["vdda", "copy_drain"], "pgate", 10, 1, 13), TIE]
x = well(P_ROW, "vdda", x) + 3.0

# Four fingers of each side in A B B A, a tie, A B B A between two dummies, in a well
# of their own on the tail, so the pair has no body effect.
A = (["tail", "sink_gate"], "half", 10, 1, 1)
B = (["tail", "spill"], "half_buf", 10, 1, 1)
D = (["tail", "tail"], "tail", 10, 1, 1)
x = well([TIE, D, A, B, B, A, TIE, A, B, B, A, D, TIE], "tail", x) + 2.0

#---- capacitive divider on half -----------------------------------------------------------
x = capacitor(x, Y + 1.0, 31.6, "vdda", "half") + 2.0
x = capacitor(x, Y + 1.0, 40.8, "half", "vss") + 2.0

#---- enable kick ---------------------------------------------------------------------
x = capacitor(x, Y + 1.0, 26.0, "vdda", "kick") + 1.0
WIDTH = grid(x + 1.0)

#---- vss rail ---------------------------------------------------------------------
device("ptap1", 0.4, 0.0, w=f"{grid(WIDTH - 0.8)}u", l="1u")
wire(1, 0.4, 0.0, WIDTH - 0.4, 1.0)
pin(1, "vss", 10.0, 0.0, 16.0, 1.0)
for tie in (1.0, WIDTH - 3.0):
    wire(1, tie, 0.0, tie + 2.0, TRACK["vss"][1])
    stack(1, 3, tie, TRACK["vss"][0], tie + 2.0, TRACK["vss"][1])
    STEMS.append((tie, tie + 2.0, TRACK["vss"][0]))
SPAN["vss"] = [min(SPAN["vss"][0], 1.0), max(SPAN["vss"][1], WIDTH - 1.0)]

#---- tracks and port pins ---------------------------------------------------------
port_tracks(drawing, "gain_switch", TRACK, SPAN, PORTS, PROBED, STEMS)

drawing.write(OUT)
