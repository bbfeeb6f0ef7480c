# ==============================================================================
# bias.py  Drawn bias block of the amplifier on SG13G2
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL, Drawing, db, grid, port_tracks  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"

GATPOLY, CONT, NWELL = 5, 6, 31

drawing = Drawing("bias")
rect, wire, cuts, stack, pin, label = (drawing.rect, drawing.wire, drawing.cuts,
                                       drawing.stack, drawing.pin, drawing.label)
device, onto = drawing.device, drawing.onto


def metal1(cell, x, y):
    """Metal1 boxes of a placed cell."""
    region = db.Region(cell.begin_shapes_rec(drawing.layout.layer(METAL[1], 0))).merged()
    boxes = [shape.bbox().to_dtype(drawing.layout.dbu) for shape in region.each()]
    return [(x + b.left, y + b.bottom, x + b.right, y + b.top) for b in boxes]


def contacts(x1, y1, x2, y2):
    """Cont cuts in a row along a box of poly."""
    size, space, inset = 0.16, 0.18, 0.07
    count = int((x2 - x1 - 2 * inset + space + 1e-9) // (size + space))
    x0 = grid((x1 + x2 - count * (size + space) + space) / 2)
    y0 = grid((y1 + y2 - size) / 2)
    for i in range(count):
        rect(CONT, x0 + i * (size + space), y0, x0 + i * (size + space) + size, y0 + size)


#---- channel ------------------------------------------------------------------
# Every net between devices runs on a Metal3 track along the bottom. Devices
# drop to their tracks on Metal2 stems, or on Metal4 where a stem has to pass
# over other devices, so no two stems share a layer and a column.
NETS = [("vss", 1.2), ("vdda", 1.2), ("iref", 0.6), ("en_hv", 0.6), ("en_hv_b", 0.6),
        ("bline", 0.6), ("twin", 0.6), ("casc", 0.6), ("pgate", 0.6), ("refc", 0.6),
        ("refb", 0.6), ("refe", 0.6), ("hcol", 0.6), ("cmb1", 0.6), ("cmb", 0.6),
        ("cmc", 0.6), ("cme", 0.6), ("half", 0.6)]
PORTS = ["vdda", "iref", "en_hv", "en_hv_b", "bline", "twin", "casc", "pgate", "half"]
PROBED = ["hcol", "refc", "refe", "cmc", "cme"]
TRACK, SPAN = {}, {}
level = 2.0
for net, width in NETS:
    TRACK[net] = (level, level + width)
    SPAN[net] = [1e9, -1e9]
    level += width + 0.6
STEMS = []                     # Metal2 stems: x1, x2 and lower end


def stem(net, metal, x1, x2, y):
    """A vertical wire from height y down to the net's track, with its via."""
    low, high = TRACK[net]
    wire(metal, x1, low, x2, y)
    cuts(2 if metal == 2 else 3, x1, low, x2, high)
    SPAN[net] = [min(SPAN[net][0], x1), max(SPAN[net][1], x2)]
    if metal == 2:
        STEMS.append((x1, x2, low))


#---- devices on the channel ---------------------------------------------------
def npn(x, y, collector, base, emitter, nx=1):
    """An npn13G2 with its collector, base and emitter dropped to the channel."""
    device("npn13G2", x, y, Nx=nx)
    right = x + 1.85 * (nx - 1)
    top = 1.25 if nx == 1 else 1.46

    # collector from the left end of its strip, on Metal4
    wire(1, x - 2.75, y + 1.01, x - 0.9, y + top)
    wire(1, x - 2.75, y + 1.0, x - 1.85, y + 1.9)
    stack(1, 4, x - 2.75, y + 1.0, x - 1.85, y + 1.9)
    stem(collector, 4, x - 2.75, x - 1.85, y + 1.9)

    # base from the right end of its strip
    wire(1, right + 0.9, y - 1.26, right + 2.75, y - 1.02)
    wire(1, right + 1.85, y - 1.9, right + 2.75, y - 1.02)
    cuts(1, right + 1.85, y - 1.9, right + 2.75, y - 1.02)
    stem(base, 2, right + 1.85, right + 2.75, y - 1.02)

    # emitter straight down from its Metal2
    middle = (x + right) / 2
    stem(emitter, 2, middle - 0.4, middle + 0.4, y)
    return right + 3.35


def bottom_terminal(box, net):
    """Metal1 of a resistor or transistor terminal extended down to a Metal2 stem."""
    x1, y1, x2, y2 = box
    wire(1, x1, y1 - 1.1, x2, y2)
    cuts(1, x1, y1 - 1.1, x2, y1 - 0.3)
    stem(net, 2, x1, x2, y1 - 0.3)


def top_terminal(box, net=None):
    """Metal1 of an upper terminal extended up to a Metal4 landing.

    With a net, the landing drops to the channel over the device; the
    landing is returned either way.
    """
    x1, y1, x2, y2 = box
    middle = (x1 + x2) / 2
    landing = (min(x1, middle - 0.45), y1, max(x2, middle + 0.45), y2 + 0.8)
    wire(1, *landing)
    stack(1, 4, landing[0], y1 + 0.1, landing[2], landing[3])
    if net:
        stem(net, 4, landing[0], landing[2], landing[3])
    return landing


def resistor(kind, x, y, nets, **params):
    """A kit resistor; nets name its lower terminals from the left, then its upper one.

    A net of None leaves the upper terminal to the caller, which gets its box.
    """
    cell = device(kind, x, y, **params)
    ends = sorted(metal1(cell, x, y))
    lower = [box for box in ends if box[3] < y + 0.1]
    upper = [box for box in ends if box[3] >= y + 0.1]
    for box, net in zip(lower, nets):
        bottom_terminal(box, net)
    if upper and nets[-1]:
        top_terminal(upper[0], nets[-1])
    return upper[0] if upper else None


#---- floor plan ---------------------------------------------------------------
# Resistors on the left, the npn row on the right with the PMOS pair above
# it, and the two filter capacitors along the top edge, which faces the core.
# The matched resistors and the loop capacitors sit next to the npn row to
# keep refb and iref short. Coordinates are um from the lower left.
Y_DEVICE = 30.0                # lower ends of the resistors
Y_NPN = 32.5                   # npn row
Y_PMOS = 40.5                  # lower edge of the PMOS fingers
Y_CAP = 73.0                   # filter capacitors

#---- resistors ----------------------------------------------------------------
filt1_top = resistor("rppd", 2.0, Y_DEVICE, ["bline", None], w="1u", l="7.5u")
resistor("rppd", 5.0, Y_DEVICE, ["casc", "half"], w="1u", l="37.755u", b=9)
resistor("rppd", 19.0, Y_DEVICE, ["hcol", "vss"], w="1u", l="37.755u", b=3)
resistor("rppd", 26.0, Y_DEVICE, ["cmc", "vss"], w="1u", l="18.88u", b=4)
resistor("rppd", 34.0, Y_DEVICE, ["bline", "vss"], w="1u", l="30.865u")
resistor("rppd", 37.5, Y_DEVICE, ["half", "vdda"], w="2u", l="14.12u")
resistor("rppd", 41.5, Y_DEVICE, ["half", "vss"], w="2u", l="8.2u")
resistor("rsil", 45.5, Y_DEVICE, ["refe", "vss"], w="2u", l="2.18u")
resistor("rsil", 49.5, Y_DEVICE, ["cme", "vss"], w="2u", l="2.18u")

# The copy's base resistors and the twin resistors alternate, so the two
# base paths of the mirror see the same gradient.
SERPENTINE = {"w": "1u", "l": "14.375u", "b": 9}
for k, nets in enumerate((("cmb", "cmb1"), ("bline", "twin"), ("cmb1", "bline"), ("twin", "refb"))):
    resistor("rppd", 54.0 + 13.62 * k, Y_DEVICE, nets, **SERPENTINE)
filt2_top = resistor("rppd", 109.5, Y_DEVICE, ["bline", None], w="1u", l="4.9u")

#---- power-down clamp ---------------------------------------------------------
X_CLAMP = 113.0
cell = device("nmosHV", X_CLAMP, Y_DEVICE, w="1u", l="0.45u", ng=1)
source, drain = sorted(metal1(cell, X_CLAMP, Y_DEVICE))
bottom_terminal((source[0] - 0.3, source[1], source[2], source[3]), "bline")
bottom_terminal((drain[0], drain[1], drain[2] + 0.3, drain[3]), "iref")
rect(GATPOLY, X_CLAMP + 0.34, Y_DEVICE + 1.0, X_CLAMP + 0.79, Y_DEVICE + 2.0)
rect(GATPOLY, X_CLAMP + 0.14, Y_DEVICE + 1.6, X_CLAMP + 0.99, Y_DEVICE + 2.2)
contacts(X_CLAMP + 0.14, Y_DEVICE + 1.6, X_CLAMP + 0.99, Y_DEVICE + 2.2)
gate = (X_CLAMP + 0.09, Y_DEVICE + 1.55, X_CLAMP + 1.04, Y_DEVICE + 2.25)
wire(1, *gate)
top_terminal(gate, "en_hv_b")

#---- return of pgate to cmc ---------------------------------------------------
resistor("rppd", X_CLAMP + 4.0, Y_DEVICE, ["pgate", "cmc"], w="1u", l="37.755u", b=3)

#---- npn row ------------------------------------------------------------------
# Q_ref and Q_cm stand side by side with a dummy at each end. Every npn keeps
# the core's orientation.
ROW = [("vss", "vss", "vss", 1), ("refc", "refb", "refe", 1), ("cmc", "cmb", "cme", 1),
       ("vss", "vss", "vss", 1), ("iref", "iref", "refc", 1), ("pgate", "pgate", "cmc", 1),
       ("casc", "casc", "half", 1), ("hcol", "iref", "bline", 2), ("vdda", "vdda", "hcol", 2),
       ("vdda", "hcol", "hcol", 1)]
X_NPN = 127.5
x = X_NPN
for collector, base, emitter, nx in ROW:
    edge = npn(x, Y_NPN, collector, base, emitter, nx)
    x = edge + 0.65 + 3.35

# substrate ties at both ends, down to the vss rail
for tie in (X_NPN - 4.75, edge + 0.6):
    device("ptap1", tie, Y_NPN - 3.33, w="1u", l="7.11u")
    wire(1, tie, 0.0, tie + 1.0, Y_NPN + 3.78)
WIDTH = edge + 2.1

#---- PMOS pair ----------------------------------------------------------------
# Six two-finger instances of each device alternate A B A B between two
# dummies. All gates are pgate and all sources vdda, so only the drains
# differ: pgate on Metal2, casc on Metal3, vdda on Metal1 above them.
PITCH = 4.3
X_PMOS = 137.0
ORDER = "DABABABABABABD"
BAR = (Y_PMOS - 1.0, Y_PMOS - 0.6)
DRAIN = (Y_PMOS + 10.3, Y_PMOS + 11.0)
PGATE = (Y_PMOS + 11.6, Y_PMOS + 12.4)
CASC = (Y_PMOS + 13.0, Y_PMOS + 13.8)
VDDA = (Y_PMOS + 14.4, Y_PMOS + 15.6)
right = X_PMOS + PITCH * (len(ORDER) - 1) + 3.06

for k, kind in enumerate(ORDER):
    px = X_PMOS + PITCH * k
    device("pmosHV", px, Y_PMOS, w="20u", l="1u", ng=2)

    # sources up to the vdda bus
    for strip in (0.07, 2.83):
        wire(1, px + strip, Y_PMOS + 9.0, px + strip + 0.16, VDDA[1])
        wire(1, px + strip - 0.07, Y_PMOS + 10.0, px + strip + 0.23, VDDA[1])

    # gate fingers down to a bar
    for finger in (0.34, 1.72):
        rect(GATPOLY, px + finger, BAR[0], px + finger + 1.0, Y_PMOS)
        contacts(px + finger, BAR[0], px + finger + 1.0, BAR[1])

    if kind == "D":
        # dummy gate and drain tied to vdda
        rect(GATPOLY, px + 0.34, BAR[0], px + 2.72, BAR[1])
        wire(1, px + 0.07, BAR[0] - 0.05, px + 2.77, BAR[1] + 0.05)
        wire(1, px + 0.07, BAR[0] - 0.05, px + 0.23, Y_PMOS + 1.0)
        wire(1, px + 1.45, Y_PMOS + 9.0, px + 1.61, VDDA[1])
        continue

    # drain to its bus
    wire(1, px + 1.45, Y_PMOS + 9.0, px + 1.61, DRAIN[1])
    wire(1, px + 1.28, DRAIN[0], px + 1.78, DRAIN[1])
    cuts(1, px + 1.28, DRAIN[0], px + 1.78, DRAIN[1])
    if kind == "A":
        wire(2, px + 1.28, DRAIN[0], px + 1.78, PGATE[1])
    else:
        stack(2, 3, px + 1.28, DRAIN[0], px + 1.78, DRAIN[1])
        wire(3, px + 1.28, DRAIN[0], px + 1.78, CASC[1])

# gate bar of the pair, joined to the pgate bus past the left dummy
first_gate = X_PMOS + PITCH
rect(GATPOLY, first_gate + 0.34, BAR[0], right - PITCH - 0.34, BAR[1])
rect(GATPOLY, X_PMOS + 3.4, BAR[0], first_gate + 0.34, BAR[1])
wire(1, X_PMOS + 3.4, BAR[0] - 0.05, right - PITCH - 0.34, BAR[1] + 0.05)
cuts(1, X_PMOS + 3.4, BAR[0] - 0.05, X_PMOS + 4.0, BAR[1] + 0.05)
wire(2, X_PMOS + 3.4, BAR[0] - 0.05, X_PMOS + 4.0, PGATE[1])

# buses and their stems to the channel, clear of the npn collectors
wire(2, X_PMOS - 1.6, PGATE[0], right - PITCH, PGATE[1])
stack(2, 4, X_PMOS - 1.6, PGATE[0], X_PMOS - 0.8, PGATE[1])
stem("pgate", 4, X_PMOS - 1.6, X_PMOS - 0.8, PGATE[1])
wire(3, first_gate, CASC[0], right + 1.8, CASC[1])
stack(3, 4, right + 1.0, CASC[0], right + 1.8, CASC[1])
stem("casc", 4, right + 1.0, right + 1.8, CASC[1])
wire(1, X_PMOS, VDDA[0], right + 3.4, VDDA[1])
stack(1, 4, right + 2.6, VDDA[0], right + 3.4, VDDA[1])
stem("vdda", 4, right + 2.6, right + 3.4, VDDA[1])

# well and its tie under the vdda bus
device("ntap1", X_PMOS, VDDA[0] + 0.1, w=f"{grid(right - X_PMOS)}u", l="1u")
rect(NWELL, X_PMOS - 1.0, Y_PMOS - 1.6, right + 1.0, VDDA[1] + 0.6)


#---- loop capacitors above the matched resistors --------------------------------
def small_cap(x, y, side, top_net, bottom_net):
    """A MIM with both plates dropped to the channel on Metal4."""
    plate = drawing.mim(x, y, side)
    wire(5, x + 2.0, y - 2.6, x + 4.0, y)
    stack(4, 5, x + 2.0, y - 2.6, x + 4.0, y - 0.6)
    stem(bottom_net, 4, x + 2.4, x + 3.2, y - 2.6)
    onto(plate, x1=plate[2] - 2.4, y2=plate[1] + 2.4)
    wire(7, plate[2] - 2.4, plate[1], x + side + 4.9, plate[1] + 2.4)
    stack(4, 7, x + side + 2.4, plate[1], x + side + 4.9, plate[1] + 2.4)
    stem(top_net, 4, x + side + 2.9, x + side + 3.7, plate[1])


small_cap(60.0, 50.0, 17, "iref", "vss")
small_cap(86.0, 50.0, 7, "bline", "refb")


#---- filter capacitors along the top edge -------------------------------------------
# Each is two MIMs, one above the other, with one vss sheet of Metal5 under
# all four. A TopMetal2 spine joins the top plates and leaves at the top edge,
# where the core's bias1 and bias2 enter.
def filter_cap(x, width, height, resistor_top, centre, name):
    lower = device("cmim", x, Y_CAP, w=f"{width}u", l=f"{height}u")
    upper = device("cmim", x, Y_CAP + height + GAP, w=f"{width}u", l=f"{height}u")
    plates = [drawing.extent(lower, 6, x, Y_CAP), drawing.extent(upper, 6, x, Y_CAP + height + GAP)]
    wire(5, x - 0.6, Y_CAP - 0.6, x + width + 0.6, Y_CAP + 2 * height + GAP + 0.6)
    for plate in plates:
        onto(plate, x1=centre - 5.0, x2=centre + 5.0)
    wire(7, centre - 5.0, plates[0][1], centre + 5.0, TOP)
    pin(7, name, centre - 5.0, TOP - 2.0, centre + 5.0, TOP)

    # riser from the filter resistor, under the capacitor's lower edge
    landing = top_terminal(resistor_top)
    x1 = landing[0] - 0.6
    wire(4, x1, landing[1], x1 + 2.2, Y_CAP - 3.0)
    stack(4, 7, x1, Y_CAP - 5.0, x1 + 2.2, Y_CAP - 2.8)
    wire(7, x1, Y_CAP - 5.0, x1 + 2.2, plates[0][1] + 3.0)
    wire(7, x1, plates[0][1], centre, plates[0][1] + 3.0)


GAP = 2.0
TOP = Y_CAP + 2 * 50.0 + GAP + 0.6
filter_cap(1.6, 81.5, 40.75, filt1_top, 50.0, "filt1")
filter_cap(86.1, 100, 50.0, filt2_top, 168.0, "filt2")
wire(5, 82.0, Y_CAP - 0.6, 86.5, Y_CAP + 2 * 40.75 + GAP)
wire(5, 4.2, Y_CAP - 3.0, 6.2, Y_CAP)
stack(4, 5, 4.2, Y_CAP - 3.0, 6.2, Y_CAP - 1.0)
stem("vss", 4, 4.6, 5.4, Y_CAP - 3.0)

#---- vss rail ---------------------------------------------------------------------
device("ptap1", 0.4, 0.0, w=f"{grid(WIDTH - 0.8)}u", l="1u")
wire(1, 0.4, 0.0, WIDTH - 0.4, 1.0)
pin(1, "vss", 60.0, 0.0, 66.0, 1.0)
for tie in (1.0, WIDTH - 3.0):
    wire(1, tie, 0.0, tie + 2.0, TRACK["vss"][1])
    stack(1, 3, tie, TRACK["vss"][0], tie + 2.0, TRACK["vss"][1])
    STEMS.append((tie, tie + 2.0, TRACK["vss"][0]))
SPAN["vss"] = [1.0, WIDTH - 1.0]
SPAN["en_hv"] = [X_CLAMP - 4.0, X_CLAMP - 2.0]

#---- tracks and port pins ---------------------------------------------------------
port_tracks(drawing, "bias", TRACK, SPAN, PORTS, PROBED, STEMS)

drawing.write(OUT)
