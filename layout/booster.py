# ==============================================================================
# booster.py  Drawn wake booster, filter shorts and casc precharge
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/booster.gds"

NWELL, POLY, CONT, TGO = 31, 5, 6, 44
P_PITCH, N_PITCH = 0.78, 0.83                  # pmosHV and nmosHV finger pitch

#---- npn13G2 with Nx = 10, in the PCell's own coordinates ----------------------
EMITTER   = (-0.925, -0.785, 17.575, 0.77)     # Metal2
COLLECTOR = (-0.925, 1.02, 17.575, 1.46)       # Metal1
BASE      = (-0.975, -1.26, 17.625, -1.02)     # Metal1

drawing = Drawing("booster")
rect, wire, cuts, stack, pin, label = (drawing.rect, drawing.wire, drawing.cuts,
                                       drawing.stack, drawing.pin, drawing.label)
device, resistor = drawing.device, drawing.resistor


def strap(x, y1, y2):
    """Metal1 and Metal2 along one source or drain strip."""
    stack(1, 2, x - 0.16, y1, x + 0.16, y2)


def gate_bar(x, fingers, pitch, length, y1, y2, yc):
    """GatPoly across the finger ends, with one contact a finger at yc."""
    rect(POLY, x + 0.34, y1, x + 0.34 + (fingers - 1) * pitch + length, y2)
    for k in range(fingers):
        xc = x + 0.34 + k * pitch + length / 2
        rect(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


def diode(x):
    """npn13G2 at x, QY with base and collector joined at both ends.

    The collector current leaves on a Metal2 strip over the collector.
    """
    device("npn13G2", x, QY, Nx=10)
    for end in (x + BASE[0] - 0.6, x + BASE[2] + 0.2):
        wire(1, end, QY + BASE[1], end + 0.4, QY + COLLECTOR[3])
    wire(1, x + BASE[0] - 0.6, QY + BASE[1], x + BASE[2] + 0.6, QY + BASE[3])
    wire(1, x + COLLECTOR[0] - 0.65, QY + COLLECTOR[1], x + COLLECTOR[2] + 0.65, QY + COLLECTOR[3])
    cuts(1, x + COLLECTOR[0], QY + COLLECTOR[1], x + COLLECTOR[2], QY + COLLECTOR[3])
    wire(2, x + COLLECTOR[0], QY + COLLECTOR[1], x + COLLECTOR[2], QY + 2.6)


#---- vss rail -----------------------------------------------------------------
WIDTH = 91.6
device("ptap1", 0.4, 0.0, w=f"{WIDTH - 0.8:g}u", l="1u")
wire(1, 0.4, 0.0, WIDTH - 0.4, 1.0)
pin(1, "vss", 40.0, 0.0, 44.0, 1.0)

#---- precharge pair -----------------------------------------------------------
# XMpu and XMpd are drawn alike, side by side in one orientation, with their
# sources on the even strips and the lower bus. A skew between the two legs
# moved casc by over 100 mV.
PY = 3.0
PAIR = [7.0, 21.18]                            # XMpu, XMpd
SPAN = 0.3 + 16 * P_PITCH
LOWER, UPPER = (PY + 0.1, PY + 2.35), (PY + 2.65, PY + 4.9)
for x in PAIR:
    device("pmosHV", x, PY, w="80u", l="0.4u", ng="16")
    for k in range(17):
        xs = x + 0.15 + k * P_PITCH
        strap(xs, PY, PY + 5.0)
        bus = UPPER if k % 2 else LOWER
        cuts(2, xs - 0.16, bus[0] + 0.1, xs + 0.16, bus[1] - 0.1)
rect(NWELL, PAIR[0] - 0.62, PY - 0.62, PAIR[1] + SPAN + 0.62, PY + 7.24)
rect(TGO, PAIR[0] - 0.62, PY - 0.62, PAIR[1] + SPAN + 0.62, PY + 5.62)
device("ntap1", PAIR[0] - 0.3, PY + 6.0, w=f"{PAIR[1] + SPAN - PAIR[0] + 0.6:g}u", l="1u")

# boost_hv_b under both, from the left
gate_bar(PAIR[0], 16, P_PITCH, 0.4, PY - 0.8, PY - 0.15, PY - 0.55)
gate_bar(PAIR[1], 16, P_PITCH, 0.4, PY - 0.8, PY - 0.15, PY - 0.55)
rect(POLY, PAIR[0] + SPAN - 0.5, PY - 0.8, PAIR[1] + 0.5, PY - 0.15)
wire(1, 5.6, PY - 0.9, PAIR[1] + SPAN, PY - 0.35)

# buses: ptop and casc over XMpu, casc and pmid over XMpd
wire(3, PAIR[0] - 0.15, LOWER[0], PAIR[0] + SPAN, LOWER[1])
wire(3, PAIR[0] - 0.15, UPPER[0], 21.05, UPPER[1])
wire(3, 20.05, LOWER[0], PAIR[1] + SPAN + 0.15, LOWER[1])
wire(3, 21.35, UPPER[0], 40.0, UPPER[1])
wire(3, 20.05, 0.0, 21.05, UPPER[1])
pin(3, "casc", 20.05, 0.0, 21.05, 1.0)
label(3, "ptop", 10.0, (LOWER[0] + LOWER[1]) / 2)
label(3, "pmid", 30.0, (UPPER[0] + UPPER[1]) / 2)

#---- XRpu from vdda to ptop ---------------------------------------------------
low, high = resistor("rppd", 1.0, 2.2, 4, 7)
stack(1, 3, 1.0, low[1] - 0.12, 5.0, low[3])
wire(3, 1.0, low[1] - 0.12, 5.0, LOWER[1])
wire(3, 1.0, LOWER[0], PAIR[0], LOWER[1])
stack(1, 3, 1.0, high[1], 5.0, high[3] + 0.32)
wire(1, 4.9, high[1], PAIR[0] + 0.2, PY + 6.92)
wire(3, 0.4, high[1], 5.0, PY + 7.6)
pin(3, "vdda", 0.4, high[1], 2.0, PY + 7.6)

#---- XRpd from pmid to pd0 ----------------------------------------------------
low, high = resistor("rppd", 36.0, 5.5, 4, 1.32)
stack(1, 3, 36.0, high[1], 40.0, high[3] + 0.2)
stack(1, 2, 36.0, low[1] - 0.5, 40.0, low[3])

#---- diodes XQp1 and XQp2 -----------------------------------------------------
QY = 4.7
Q1, Q2 = 45.5, 69.5
diode(Q1)
diode(Q2)
for x in (Q1 - 4.75, Q2 + 20.6):
    device("ptap1", x, 1.5, w="1u", l=f"{QY + 3.77 - 1.5:g}u")
    wire(1, x, 0.0, x + 1.0, QY + 3.77)

# pd0 from XRpd to the XQp1 collector strip
wire(2, 36.0, low[1] - 0.5, 44.2, low[3])
wire(2, 43.5, low[1] - 0.5, 44.2, QY + 2.6)
wire(2, 43.5, QY + COLLECTOR[1], Q1 + COLLECTOR[0], QY + 2.6)
label(2, "pd0", Q1 + 8.0, QY + 2.0)

# pd1 from the XQp1 emitter to the XQp2 collector strip
wire(2, Q1 + EMITTER[2], QY + EMITTER[1], Q1 + 19.0, QY + EMITTER[3])
wire(2, Q1 + 18.0, QY + EMITTER[1], Q1 + 19.0, QY + 2.6)
wire(2, Q1 + 18.0, QY + COLLECTOR[1], Q2 + COLLECTOR[0], QY + 2.6)
label(2, "pd1", Q2 + 8.0, QY + 2.0)

# XQp2 emitter down to the rail
for dx in (1.0, 8.0, 15.0):
    wire(2, Q2 + dx, 0.0, Q2 + dx + 1.5, QY + EMITTER[1] + 0.5)
    cuts(1, Q2 + dx, 0.0, Q2 + dx + 1.5, 1.0)

#---- filter shorts ------------------------------------------------------------
# Each gate is one column, NMOS under PMOS, with the strips joined straight
# through on Metal2. Even strips are bline, odd strips the filter node.
NY, PY_TG = 12.5, 19.0
TOP = 27.6
GATES = [(8.0, 2, 5.0, "filt1"), (13.0, 3, 5.0, "filt2"), (19.0, 1, 0.5, "twin")]
for x, fingers, height, name in GATES:
    dx = fingers * (N_PITCH - P_PITCH) / 2
    device("nmosHV", x, NY, w=f"{fingers * height:g}u", l="0.45u", ng=str(fingers))
    device("pmosHV", x + dx, PY_TG + 5.0 - height, w=f"{fingers * height:g}u", l="0.4u", ng=str(fingers))
    gate_bar(x, fingers, N_PITCH, 0.45, NY - 0.8, NY - 0.15, NY - 0.55)
    gate_bar(x + dx, fingers, P_PITCH, 0.4, PY_TG + 5.15, PY_TG + 5.8, PY_TG + 5.48)
    pads = []
    for k in range(fingers + 1):
        xn, xp = x + 0.15 + k * N_PITCH, x + dx + 0.15 + k * P_PITCH
        strap(xn, NY, NY + height)
        strap(xp, PY_TG + 5.0 - height, PY_TG + 5.0)
        left, right = min(xn, xp) - 0.16, max(xn, xp) + 0.16
        wire(2, left, NY + height, right, PY_TG + 5.0 - height)
        if k % 2:
            wire(2, xp - 0.16, PY_TG + 5.0, xp + 0.16, TOP)
            pads.append(xp)
        else:
            cuts(2, left, NY + 5.25, right, NY + 6.25)
    wire(2, pads[0] - 0.4, TOP - 0.7, pads[-1] + 0.4, TOP)
    pin(2, name, pads[0] - 0.4, TOP - 0.7, pads[-1] + 0.4, TOP)

RIGHT_TG = 19.0 + 0.025 + 1.08
rect(NWELL, 8.0 + 0.05 - 0.62, PY_TG - 0.62, RIGHT_TG + 0.62, PY_TG + 7.64)
rect(TGO, 8.0 - 0.62, NY - 0.52, RIGHT_TG + 0.62, PY_TG + 5.62)
device("ntap1", 8.0 + 0.05 - 0.3, PY_TG + 6.4, w=f"{RIGHT_TG - 8.05 + 0.6:g}u", l="1u")

# gate lines, boost_hv under the NMOS and boost_hv_b over the PMOS
wire(1, 0.4, NY - 0.9, RIGHT_TG, NY - 0.35)
pin(1, "boost_hv", 0.4, NY - 0.9, 1.4, NY - 0.35)
wire(1, 5.6, PY_TG + 5.35, RIGHT_TG, PY_TG + 5.9)
wire(2, 5.6, PY - 0.9, 6.0, PY_TG + 5.9)
cuts(1, 5.6, PY - 0.9, 6.0, PY - 0.35)
cuts(1, 5.6, PY_TG + 5.35, 6.0, PY_TG + 5.9)
wire(2, 0.4, 20.0, 6.0, 20.4)
pin(2, "boost_hv_b", 0.4, 20.0, 1.4, 20.4)

# bline bus between the rows of gates, riser to the top edge, NWell tie
wire(3, 3.0, NY + 5.2, RIGHT_TG, NY + 6.3)
wire(3, 3.0, NY + 5.2, 4.0, TOP)
pin(3, "bline", 3.0, TOP - 0.7, 4.0, TOP)
wire(1, 3.0, PY_TG + 6.48, RIGHT_TG, PY_TG + 7.32)
stack(1, 3, 3.0, PY_TG + 6.48, 4.0, PY_TG + 7.32)

drawing.write(OUT)
