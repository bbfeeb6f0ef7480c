# ==============================================================================
# core.py  Drawn core of the amplifier on SG13G2
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, grid  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

#---- npn13G2 with Nx = 10, in the PCell's own coordinates ----------------------
EMITTER   = (-0.925, -0.785, 17.575, 0.77)     # Metal2
COLLECTOR = (-0.925, 1.02, 17.575, 1.46)       # Metal1
BASE      = (-0.975, -1.26, 17.625, -1.02)     # Metal1
FINGERS   = [1.85 * k for k in range(10)]
MIDDLE    = 8.325
PITCH_X   = 24.0                               # devices side by side
PITCH_Y   = 7.1                                # cascode above its RF device
# The two rows' pSD must overlap or stand 0.31 um apart (pSD.b), so the
# cascode row sits 0.01 um into the row below.
COLLECTOR_STRIP = (1.5, 2.7)                   # Metal3 over the cascode collectors

drawing = Drawing("core")
rect, wire, cuts, stack, pin, label = (drawing.rect, drawing.wire, drawing.cuts,
                                       drawing.stack, drawing.pin, drawing.label)
device, mim, onto, resistor = drawing.device, drawing.mim, drawing.onto, drawing.resistor


def stage(x0, count, y1, bus_y):
    """The RF devices of one stage in a row at y1 and their cascodes above.

    Returns the centre x and the ends of the rows.
    """
    y2 = y1 + PITCH_Y
    xs = [x0 + k * PITCH_X for k in range(count)]
    centre = x0 + (count - 1) * PITCH_X / 2 + MIDDLE
    left, right = xs[0] + EMITTER[0], xs[-1] + EMITTER[2]

    for x in xs:
        device("npn13G2", x, y1, Nx=10)
        device("npn13G2", x, y2, Nx=10)

        # emitter up to Metal5
        box = (x + EMITTER[0], y1 + EMITTER[1], x + EMITTER[2], y1 + EMITTER[3])
        stack(2, 5, *box)
        cuts(5, *box)

        # lower collector to upper emitter, one strap a finger
        for finger in FINGERS:
            cuts(1, x + finger - 0.2, y1 + 1.06, x + finger + 0.2, y1 + 1.42)
            wire(2, x + finger - 0.3, y1 + 1.06, x + finger + 0.3, y2)

        # upper collector: taps from the PCell's strip up to the Metal3 strip
        for tap in (1.85, 6.475, 10.175, 14.8):
            wire(2, x + tap - 0.45, y2 + 1.06, x + tap + 0.45, y2 + 2.2)
            cuts(1, x + tap - 0.45, y2 + 1.06, x + tap + 0.45, y2 + 1.42)
            cuts(2, x + tap - 0.45, y2 + 1.5, x + tap + 0.45, y2 + 2.2)

    # middle node joined across the gaps on the lower collectors
    for x in xs[:-1]:
        wire(1, x + COLLECTOR[2], y1 + COLLECTOR[1], x + PITCH_X + COLLECTOR[0], y1 + COLLECTOR[3])

    # emitter bar on the top metals, collector strip on Metal3
    stack(6, 7, left, y1 - 1.0, right, y1 + 1.0)
    wire(3, left, y2 + COLLECTOR_STRIP[0], right, y2 + COLLECTOR_STRIP[1])

    # bases, widened and joined across the gaps
    for y in (y1, y2):
        wire(1, xs[0] + BASE[0], y - 1.76, xs[-1] + BASE[2], y + BASE[3])

    # RF bases fed at the middle of the row
    cuts(1, centre - 0.3, y1 - 1.76, centre + 0.3, y1 - 1.02)
    wire(2, centre - 0.3, bus_y, centre + 0.3, y1 - 1.08)

    # substrate ties at both ends
    height = y2 + 3.78 - (y1 - 3.33)
    for x in (xs[0] - 4.75, xs[-1] + 20.6):
        device("ptap1", x, y1 - 3.33, w="1u", l=f"{grid(height)}u")
        wire(1, x, 0, x + 1.0, y1 - 3.33 + height)

    return centre, left, right


#---- floor plan ---------------------------------------------------------------
# The signal path runs left to right along the bottom. The supply capacitors
# stand above the interstage between the s1 and s2 pins. The steering cascode
# and its base capacitors fill the lowest 50 um of the upper left corner, and
# the rest of both upper corners is left to the collector coils. Coordinates
# are um from the lower left.
Y1, BUS = 9.0, 2.6
WIDTH = 298.8

# vss rail along the bottom edge
device("ptap1", 0.4, 0.0, w=f"{grid(WIDTH - 0.8)}u", l="1u")
wire(1, 0.4, 0.0, WIDTH - 0.4, 1.0)
pin(1, "vss", 114.0, 0.0, 120.0, 1.0)

centre1, left1, right1 = stage(66.0, 2, Y1, BUS)
centre2, left2, right2 = stage(186.5, 3, Y1, BUS)
Y2 = Y1 + PITCH_Y
E_BAR = (Y1 - 1.0, Y1 + 1.0)
C_STRIP = (Y2 + COLLECTOR_STRIP[0], Y2 + COLLECTOR_STRIP[1])

# emitter coil pins below the middle of each stage
for centre, name in ((centre1, "e1"), (centre2, "e2")):
    wire(7, centre - 1.5, 0.0, centre + 1.5, E_BAR[1])
    pin(7, name, centre - 1.5, 0.0, centre + 1.5, 3.0)

# collector coil pins just above the middle of each stage
for centre, name in ((centre1, "c1"), (centre2, "c2")):
    stack(3, 7, centre - 1.5, C_STRIP[0], centre + 1.5, C_STRIP[0] + 3.0)
    wire(7, centre - 1.0, C_STRIP[0], centre + 1.0, C_STRIP[0] + 6.5)
    pin(7, name, centre - 1.0, C_STRIP[0] + 3.5, centre + 1.0, C_STRIP[0] + 6.5)

#---- input: Cin and Cf1 on one bottom plate, b1 ----------------------------------
# Cf1 sits in the upper right corner of its old 26 um bottom plate, which
# stays as a Metal5 sheet, so RB1's base end and the b1 taps keep their plate.
cin = mim(1.0, 2.0, 28)
CF1 = 15.0
cf1 = mim(56.2 - CF1, 28.0 - CF1, CF1)
wire(5, 29.6, 1.4, 56.8, 28.6)
onto(cin, x2=cin[0] + 5.0)
wire(7, 0.4, 10.0, cin[0] + 2.0, 22.0)
pin(7, "lb", 0.4, 10.0, 3.4, 22.0)
onto(cf1, x1=cf1[2] - 5.0)

stack(3, 5, 52.8, 2.0, 56.4, 4.0)
wire(3, 52.8, BUS, centre1 + 0.3, BUS + 0.6)
stack(2, 3, centre1 - 0.3, BUS, centre1 + 0.3, BUS + 0.6)

# RB1 under the bottom plate
bias_end, base_end = resistor("rppd", 49.5, 6.0, 1, 7.5)
stack(1, 5, 49.3, base_end[1] - 0.1, 50.7, base_end[3] + 0.7)
stack(1, 2, 49.3, bias_end[1] - 0.7, 50.7, bias_end[3])
wire(2, 49.3, 0.0, 50.7, bias_end[3])
pin(2, "bias1", 49.3, 0.0, 50.7, 1.4)

# Rf1 from the end of the c1 strip to the top of Cf1
low, high = resistor("rppd", 58.4, 20.0, 2, 3.5)
wire(3, 57.9, C_STRIP[0], left1, C_STRIP[1])
stack(1, 3, 57.9, C_STRIP[0], 60.9, C_STRIP[1])
wire(1, low[0], C_STRIP[1] - 0.2, low[2], low[3])
stack(1, 7, 57.9, high[1], 60.9, high[1] + 2.0)
wire(7, cf1[2] - 1.0, high[1], 60.9, high[1] + 2.0)

#---- stage 1 collector: RL1 and Cc -----------------------------------------------
low, high = resistor("rppd", 88.8, 21.0, 2, 1.93)
stack(1, 3, 88.8, C_STRIP[0] + 0.2, 90.8, C_STRIP[1] + 0.4)
wire(1, low[0], C_STRIP[1] - 0.4, low[2], low[3])
stack(1, 5, 88.8, high[1], 90.8, high[3] + 0.6)
wire(5, 88.8, high[1], 90.8, 36.0)

#---- steering cascode Q2s above the input -----------------------------------------
# Two rows of three, the lower row mirrored, so the rows share one cbs strip
# between their emitters and the collectors face out to the s1 strips. m1
# climbs on Metal4 from Q2a's emitter, over the c1 strip.
# The mirrored row's pSD reaches 3.33 um up, so the rows overlap by 0.01 um.
# The devices of Nx = 6 keep the pitch of the rows below, with wider gaps
# between them.
QX, QA = 14.0, 36.0
QB = QA + 6.65
STEER_NX = 6
STEER_RIGHT = EMITTER[2] - 1.85 * (10 - STEER_NX)     # right end of the emitter strip
qxs = [QX + k * PITCH_X for k in range(3)]
q_right = qxs[-1] + STEER_RIGHT

for x in qxs:
    device("npn13G2", x, QA, mirror=True, Nx=STEER_NX)
    device("npn13G2", x, QB, Nx=STEER_NX)

    # emitters joined across the base strips
    for finger in FINGERS[:STEER_NX:2]:
        wire(2, x + finger - 0.3, QA, x + finger + 0.3, QB)

    # collectors out to the s1 strips, below and above
    for tap in (1.85, 5.55, 9.25):
        wire(2, x + tap - 0.45, QA - 2.2, x + tap + 0.45, QA - 1.06)
        cuts(1, x + tap - 0.45, QA - 1.42, x + tap + 0.45, QA - 1.06)
        cuts(2, x + tap - 0.45, QA - 2.2, x + tap + 0.45, QA - 1.5)
        wire(2, x + tap - 0.45, QB + 1.06, x + tap + 0.45, QB + 2.2)
        cuts(1, x + tap - 0.45, QB + 1.06, x + tap + 0.45, QB + 1.42)
        cuts(2, x + tap - 0.45, QB + 1.5, x + tap + 0.45, QB + 2.2)

# m1: both emitter rows joined across the gaps
wire(2, QX + EMITTER[0], QA - EMITTER[3], q_right, QA - EMITTER[1])
wire(2, QX + EMITTER[0], QB + EMITTER[1], q_right, QB + EMITTER[3])

# cbs: both base strips, widened and joined at the left end
wire(1, QX - 2.6, QA + 1.02, q_right + 0.05, QA + 1.76)
wire(1, QX - 2.6, QB - 1.76, q_right + 0.05, QB - 1.02)
wire(1, QX - 2.6, QA + 1.02, QX - 1.6, QB + 3.0)
label(1, "cbs", QX - 2.1, QA + 3.3)

# s1 strips joined at the right end and taken to RL1's top on Metal5
wire(3, QX + 1.0, QA - 2.7, q_right + 2.2, QA - 1.5)
wire(3, QX + 1.0, QB + 1.5, q_right + 2.2, QB + 2.7)
wire(3, q_right + 0.6, QA - 2.7, q_right + 2.2, QB + 2.7)
stack(3, 5, q_right + 0.6, QA + 1.0, q_right + 2.2, QA + 5.0)
wire(5, q_right + 0.6, QA + 1.0, 89.2, QA + 5.0)

# m1 from Q2a's emitter up to the lower row
stack(2, 4, 69.5, Y2 + EMITTER[1], 71.5, Y2 + EMITTER[3])
wire(4, 69.5, Y2 + EMITTER[1], 71.5, QA + 0.785)
stack(2, 4, 69.5, QA - 0.77, 71.5, QA + 0.785)
label(2, "m1", 70.5, Y2)

# substrate ties at both ends, on a vss line from the input stage's left tie
height = QB + 3.78 - (QA - 3.78)
for x in (QX - 4.75, qxs[-1] + 20.6):
    device("ptap1", x, QA - 3.78, w="1u", l=f"{grid(height)}u")
    wire(1, x, QA - 4.8, x + 1.0, QA - 3.78 + height)
wire(1, QX - 4.75, QA - 4.8, qxs[-1] + 21.6, QA - 4.0)
wire(1, 61.25, 19.0, 62.25, QA - 4.0)

# Rcbs from the casc_lo pin at the left edge
low, high = resistor("rppd", 3.0, QB + 5.85, 1, 3.6)
wire(1, low[0], QB + 4.35, QX + 0.4, low[3])
stack(1, 7, QX - 2.6, QB + 3.0, QX + 0.4, QB + 5.35)
stack(1, 3, 0.4, high[1], high[2], high[1] + 1.2)
pin(3, "casc_lo", 0.4, high[1], 1.6, high[1] + 1.2)

# Ccbsg and Ccbss above the rows, cbs across their lower edges
CBS = QB + 6.0
ccbss = mim(51.2, CBS, 32.6)
ccbsg = mim(33.1, CBS, 16.3)
wire(7, QX - 2.6, QB + 3.0, ccbss[2], CBS + 2.5)
onto(ccbsg, y2=CBS + 2.5)
onto(ccbss, y2=CBS + 2.5)

# bottom plates: Ccbss on s1, Ccbsg on vss between the first two devices
wire(5, q_right + 0.6, QA + 1.0, ccbss[2] + 0.6, CBS)
stack(1, 5, qxs[0] + 18.5, QA - 4.8, qxs[0] + 20.5, QA - 4.0)
wire(5, qxs[0] + 18.5, QA - 4.8, qxs[0] + 20.5, CBS)

#---- interstage: Cc and Cf2 on one bottom plate, b2 ------------------------------
# 1 um between the MIMs keeps their top plates 1.8 um apart
cc = mim(123.1, 2.0, 26)
cf2 = mim(150.1, 2.0, 26)
onto(cc, x2=cc[0] + 5.0)
wire(3, right1, C_STRIP[0], 121.0, C_STRIP[1])
stack(3, 7, 118.0, C_STRIP[0], 121.0, C_STRIP[0] + 2.0)
wire(7, 118.0, C_STRIP[0], cc[0] + 1.0, C_STRIP[0] + 2.0)
onto(cf2, x1=cf2[2] - 5.0)

stack(3, 5, 172.0, 2.0, 175.6, 4.0)
wire(3, 172.0, BUS, centre2 + 0.3, BUS + 0.6)
stack(2, 3, centre2 - 0.3, BUS, centre2 + 0.3, BUS + 0.6)

bias_end, base_end = resistor("rppd", 168.0, 6.0, 1, 4.9)
stack(1, 5, 167.8, base_end[1] - 0.1, 169.2, base_end[3] + 0.7)
stack(1, 2, 167.8, bias_end[1] - 0.7, 169.2, bias_end[3])
wire(2, 167.8, 0.0, 169.2, bias_end[3])
pin(2, "bias2", 167.8, 0.0, 169.2, 1.4)

# Rf2 from the end of the c2 strip to the top of Cf2
low, high = resistor("rppd", 177.9, 19.8, 2, 2.8)
wire(3, 177.4, C_STRIP[0], left2, C_STRIP[1])
stack(1, 3, 177.4, C_STRIP[0], 180.4, C_STRIP[1])
wire(1, low[0], C_STRIP[1] - 0.2, low[2], low[3])
stack(1, 7, 177.4, high[1], 180.4, high[1] + 2.0)
wire(7, cf2[2] - 1.0, high[1], 180.4, high[1] + 2.0)

#---- stage 2 collector: RL2, Cout, rfout --------------------------------------------
low, high = resistor("rppd", 212.8, 21.0, 2, 2.47)
stack(1, 3, 212.8, C_STRIP[0] + 0.2, 214.8, C_STRIP[1] + 0.4)
wire(1, low[0], C_STRIP[1] - 0.4, low[2], low[3])
stack(1, 5, 212.8, high[1], 214.8, high[3] + 0.6)
wire(5, 212.8, high[1], 214.8, 36.0)

cout = mim(258.5, 2.0, 36)
onto(cout, x2=cout[0] + 5.0)
wire(3, right2, C_STRIP[0], 257.2, C_STRIP[1])
stack(3, 7, 254.2, C_STRIP[0], 257.2, C_STRIP[0] + 2.0)
wire(7, 254.2, C_STRIP[0], cout[0] + 1.0, C_STRIP[0] + 2.0)
wire(5, 294.7, 14.0, WIDTH, 24.0)
stack(5, 7, 295.8, 14.0, WIDTH, 24.0)
pin(7, "rfout", 295.8, 16.0, WIDTH, 22.0)

#---- cascode bases: exits, risers, Rcb1 and Rcb2 ------------------------------------
# Each row of cascodes leaves on Metal2, from the end of stage 1 and from the
# first gap of stage 2, and climbs to the tops of its decoupling capacitors on
# TopMetal2 over the collector strip.
base_low = Y2 - 1.76
wire(1, right1, base_low, 109.3, Y2 - 1.02)
cuts(1, 108.5, base_low, 109.3, Y2 - 1.02)
wire(2, 108.5, base_low, 113.5, Y2 - 1.02)
wire(2, 112.5, base_low, 113.5, 21.3)
label(2, "cb1", 113.0, 20.0)
stack(1, 7, 112.0, 21.3, 116.0, 24.3)
wire(7, 112.0, 21.3, 116.0, 38.0)
low, high = resistor("rppd", 117.5, 25.0, 1, 0.5)
wire(1, 115.5, 23.5, low[2], low[3])
wire(1, high[0], high[1], high[2], 32.5)

gap = 186.5 + PITCH_X / 2 + MIDDLE
cuts(1, gap - 0.4, base_low, gap + 0.4, Y2 - 1.02)
wire(2, gap - 0.5, base_low, gap + 0.5, 21.3)
label(2, "cb2", gap, 20.0)
stack(1, 7, gap - 2.0, 21.3, gap + 2.0, 24.3)
wire(7, gap - 2.0, 21.3, gap + 2.0, 38.0)
low, high = resistor("rppd", gap + 2.8, 25.0, 1, 0.5)
wire(1, gap + 1.5, 23.5, low[2], low[3])
wire(1, high[0], high[1], high[2], 32.5)

# casc along the channel under the capacitors, up the middle to the top edge
wire(1, 117.5, 31.7, gap + 3.8, 32.5)
stack(1, 3, 152.9, 31.7, 154.1, 32.5)
wire(3, 152.9, 31.7, 154.1, 202.0)
pin(3, "casc", 152.9, 200.6, 154.1, 202.0)

#---- capacitors above the interstage -------------------------------------------------
# Row of cascode-base capacitors, then the four supply capacitors. Their vss
# plates are one sheet of Metal5, and s1 and s2 cover the top plates. The 58 um
# capacitors stand 1.8 um apart, because their top plates reach within 0.02 um
# of the MIM edge and TopMetal1 needs 1.64 um (TM1.b).
ROW, BLOCK = 36.6, 71.0
ccb1s = mim(94.6, ROW, 32.6)
ccb1g = mim(129.0, ROW, 16.3)
ccb2g = mim(161.7, ROW, 16.3)
ccb2s = mim(179.8, ROW, 32.6)
cs1b = mim(94.6, BLOCK, 58)
cs1a = mim(94.6, BLOCK + 59.8, 58)
cs2b = mim(154.4, BLOCK, 58)
cs2a = mim(154.4, BLOCK + 59.8, 58)
wire(5, 128.4, ROW - 0.6, 178.6, BLOCK - 0.6)
wire(5, 94.0, BLOCK - 0.6, 213.0, BLOCK + 118.4)

# cb1 and cb2 on the tops of their pairs. TopMetal2 is kept under 30 um
# wide everywhere, because wider sheets need slits.
onto(ccb1s, x1=97.0, y1=ROW + 0.5, x2=125.8)
onto(ccb1g, y1=ROW + 0.5, y2=ROW + 15.8)
wire(7, 125.8, ROW + 0.5, 130.0, ROW + 15.8)
onto(ccb2g, y1=ROW + 0.5, y2=ROW + 15.8)
onto(ccb2s, x1=182.6, y1=ROW + 0.5, x2=211.4)
wire(7, 177.0, ROW + 0.5, 182.6, ROW + 15.8)

# s1 and s2: top plates of the supply pairs, bottom plate of the cb pair
for plate in (cs1b, cs1a):
    onto(plate, x2=plate[0] + 28.8)
wire(7, cs1b[0], cs1b[3] - 1.0, cs1b[0] + 28.8, cs1a[1] + 1.0)
for plate in (cs2b, cs2a):
    onto(plate, x1=plate[2] - 28.8)
wire(7, cs2b[2] - 28.8, cs2b[3] - 1.0, cs2b[2], cs2a[1] + 1.0)

wire(5, 89.2, 36.0, 94.0, 44.0)
stack(5, 7, 89.2, 36.0, 93.2, 44.0)
wire(7, 89.2, 36.0, 93.2, cs1b[1] + 3.0)
wire(7, 89.2, cs1b[1], 96.0, cs1b[1] + 3.0)
pin(7, "s1", 89.2, 36.0, 93.2, 40.0)

wire(5, 213.0, 36.0, 217.8, 44.0)
stack(5, 7, 213.8, 36.0, 217.8, 44.0)
wire(7, 213.8, 36.0, 217.8, cs2b[1] + 3.0)
wire(7, 211.0, cs2b[1], 217.8, cs2b[1] + 3.0)
pin(7, "s2", 213.8, 36.0, 217.8, 40.0)

#---- vdda through Rs1 and Rs2 at the top edge -------------------------------------
# The bus carries both stage currents, 7.5 mA, so it runs on TopMetal2.
top_edge = BLOCK + 118.4
# Rs1 is shorter than Rs2 and starts higher, so both tops meet the bus.
for x, length in ((cs1a[0] + 12.4, 25), (cs2a[2] - 16.4, 35)):
    low, high = resistor("rsil", x, top_edge + 3.8 + 35 - length, 4, length)
    stack(1, 7, x - 0.5, top_edge + 1.1, x + 4.5, low[3])
    wire(7, x - 0.5, cs1a[3] - 1.0, x + 4.5, low[3])
    stack(1, 7, x - 0.5, high[1], x + 4.5, high[1] + 2.2)
wire(7, cs1a[0] + 11.9, high[1], cs2a[2] - 11.9, high[1] + 2.2)
pin(7, "vdda", 138.0, high[1], 146.0, high[1] + 2.2)

#---- vss from the stage ties up to the capacitor sheet -------------------------------
for tie, far in ((110.6, 131.0), (186.5 - 4.75, 176.5)):
    wire(1, tie, 19.0, tie + 1.0, 30.0)
    stack(1, 3, tie, 28.0, tie + 1.0, 30.0)
    wire(3, tie, 28.0, tie + 1.0, 35.4)
    wire(3, min(tie, far), 34.2, max(tie + 1.0, far), 35.4)
    stack(3, 5, far - 2.0, 34.2, far, ROW)

drawing.write(OUT)
