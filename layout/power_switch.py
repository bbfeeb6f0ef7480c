# ==============================================================================
# power_switch.py  Drawn header, gate driver and clamp of vdda
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/power_switch.gds"

NWELL, POLY, CONT = 31, 5, 6

#---- header -------------------------------------------------------------------
FINGERS = 86
FINGER  = 25.0                                 # finger width, um
PITCH   = 0.78                                 # pmosHV finger pitch at l = 0.4 um
WIDTH   = 0.3 + FINGERS * PITCH
HX, HY  = 37.0, 11.0                           # lower left of the header's Activ
RIGHT   = HX + WIDTH
# The bars are Metal3, 11.7 um (vdda) and 14.3 um (vdd) wide, with Metal4,
# Metal5 and TopMetal1 over them to cut their resistance. The process
# specification allows 2 mA/um in Metal3 (JMAXM3, 11 years at 105 C), so
# Metal3 alone carries 23 and 28 mA against 15 mA. Each strap takes 0.35 mA
# through at least 23 Via2 and 52 Via1 of 0.4 mA each.
VDDA_BAR = (HY + 0.3, HY + 12.0)
VDD_BAR  = (HY + 13.0, HY + 27.3)
GATE     = (HY - 0.9, HY - 0.35)               # Metal1 gate line under the fingers
SPINE    = (31.9, 35.5)                        # Metal3 vdd from the bars to XMU
EDGE     = RIGHT + 6.5

drawing = Drawing("power_switch")
rect, wire, cuts, stack, pin, label = (drawing.rect, drawing.wire, drawing.cuts,
                                       drawing.stack, drawing.pin, drawing.label)
device, mim, onto, resistor = drawing.device, drawing.mim, drawing.onto, drawing.resistor


def strap(x, y1, y2, via2=None, half=0.16):
    """Metal1 and Metal2 along one source or drain strip, Via2 where given."""
    stack(1, 2, x - half, y1, x + half, y2)
    if via2:
        cuts(2, x - half, via2[0], x + half, via2[1])


def poly_contact(x1, y1, x2, y2):
    """GatPoly pad with one contact at its centre."""
    rect(POLY, x1, y1, x2, y2)
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    rect(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


device("pmosHV", HX, HY, w=f"{FINGERS * FINGER:g}u", l="0.4u", ng=str(FINGERS))

# even strips are vdd, odd strips vdda
for k in range(FINGERS + 1):
    x = HX + 0.15 + k * PITCH
    if k % 2:
        strap(x, HY, HY + FINGER, (VDDA_BAR[0] + 0.2, VDDA_BAR[1] - 0.2), 0.25)
    else:
        strap(x, HY, HY + FINGER, (VDD_BAR[0] + 0.2, HY + FINGER), 0.25)

# gate line driven from its left end
rect(POLY, HX + 0.34, HY - 0.8, HX + 0.34 + (FINGERS - 1) * PITCH + 0.4, HY - 0.15)
for k in range(FINGERS):
    xc = HX + 0.54 + k * PITCH
    rect(CONT, xc - 0.08, HY - 0.62, xc + 0.08, HY - 0.46)
wire(1, 26.0, GATE[0], RIGHT - 0.2, GATE[1])
label(1, "gate", HX + 10.0, (GATE[0] + GATE[1]) / 2)

# body ties above and below, one well with XMU
for y in (HY - 2.2, HY + 26.0):
    device("ntap1", 31.7, y, w=f"{RIGHT - 31.7:g}u", l="1u")
rect(NWELL, 31.38, HY - 2.44, RIGHT + 0.62, HY + 27.24)
stack(1, 3, 31.9, HY - 2.12, 32.5, HY - 1.28)
wire(2, 31.9, HY + 26.08, RIGHT - 0.2, HY + 26.92)
cuts(1, 31.9, HY + 26.08, RIGHT - 0.2, HY + 26.92)
cuts(2, 31.9, HY + 26.08, RIGHT - 0.2, HY + 26.92)

# bars and the vdd spine
wire(3, HX, VDDA_BAR[0], EDGE, VDDA_BAR[1])
wire(3, SPINE[0], VDD_BAR[0], EDGE, VDD_BAR[1])
stack(3, 6, HX, VDDA_BAR[0], EDGE, VDDA_BAR[1] - 0.8)
stack(3, 6, HX, VDD_BAR[0] + 0.8, EDGE, VDD_BAR[1])
wire(3, SPINE[0], 2.0, SPINE[1], VDD_BAR[1])
pin(3, "vdda", EDGE - 3.0, VDDA_BAR[0], EDGE, VDDA_BAR[1])
pin(3, "vdd", EDGE - 3.0, VDD_BAR[0], EDGE, VDD_BAR[1])

#---- gate driver --------------------------------------------------------------
# vss rail with the substrate ties along the bottom edge
device("ptap1", 0.4, 0.0, w=f"{EDGE - 0.8:g}u", l="1u")
wire(1, 0.4, 0.0, EDGE - 0.4, 1.0)
pin(1, "vss", 10.0, 0.0, 14.0, 1.0)

# XMU: sources to the spine, drains up to the gate line
device("pmosHV", 32.0, 2.0, w="20u", l="0.4u", ng="4")
rect(NWELL, 31.38, 7.0, 36.04, HY - 2.3)
for k in range(5):
    x = 32.15 + k * PITCH
    if k % 2:
        strap(x, 2.0, 7.0)
        wire(2, x - 0.16, 7.0, x + 0.16, GATE[1])
        cuts(1, x - 0.16, GATE[0], x + 0.16, GATE[1])
    else:
        strap(x, 2.0, 7.0, (2.0, 7.0))
rect(POLY, 32.34, 7.1, 32.34 + 3 * PITCH + 0.4, 7.8)
for k in range(4):
    xc = 32.54 + k * PITCH
    rect(CONT, xc - 0.08, 7.41, xc + 0.08, 7.57)

# XMD: left strip to pull, right strip to vss
device("nmosHV", 28.5, 2.0, w="4u", l="0.45u", ng="1")
wire(1, 29.4, 1.0, 29.56, 2.0)
rect(POLY, 28.84, 6.0, 29.29, 7.8)
rect(CONT, 28.985, 7.41, 29.145, 7.57)

# en_hv to both gates
wire(1, 0.4, 7.29, 32.34 + 3 * PITCH + 0.4, 7.69)
pin(1, "en_hv", 0.4, 7.29, 1.4, 7.69)

# XRR from pull to the gate line, on Metal2 over en_hv
low, high = resistor("rppd", 26.0, 2.6, 1, 3.5)
wire(1, 26.0, 1.95, 28.73, low[3])
stack(1, 2, 26.0, high[1], 27.0, high[3] + 0.3)
wire(2, 26.0, high[1], 27.0, GATE[1])
cuts(1, 26.0, GATE[0], 27.0, GATE[1])

#---- ramp capacitor -----------------------------------------------------------
# Bottom plate to vdda over the header's left end, top plate to the gate
# line through a stack beside the gate driver.
plate = mim(1.2, HY, 26)
wire(5, 27.0, HY + 3.0, HX + 4.0, HY + 11.0)
stack(1, 7, 29.0, GATE[0], 31.4, GATE[0] + 2.4)
onto(plate, x1=plate[2] - 4.0, y2=plate[1] + 4.0)
wire(7, plate[2] - 4.0, GATE[0], 31.4, plate[1] + 4.0)

#---- clamp --------------------------------------------------------------------
CX = RIGHT + 2.0
device("nmosHV", CX, 2.0, w="4u", l="0.45u", ng="1")
wire(1, CX + 0.9, 1.0, CX + 1.06, 2.0)
stack(1, 3, CX - 0.01, 2.0, CX + 0.31, 6.0)
wire(3, CX - 0.01, 2.0, CX + 0.31, VDDA_BAR[0] + 1.0)
poly_contact(CX + 0.34, 6.0, CX + 0.79, 7.0)
wire(1, CX + 0.34, 6.3, EDGE, 6.7)
pin(1, "en_hv_b", EDGE - 1.0, 6.3, EDGE, 6.7)

drawing.write(OUT)
