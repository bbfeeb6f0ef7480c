# ==============================================================================
# draw.py  Shapes, cuts, pins and kit PCells for the block scripts
# ==============================================================================

import os
import sys

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout: PDK_ROOT is not set")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

# The kit's library writes each preprocessed PCell module to one fixed name
# in the temporary folder and deletes it after import, so two scripts that
# start together (the configurations' builds run side by side) delete each
# other's file. Each script gets a folder of its own.
import atexit
import shutil
import tempfile

tempfile.tempdir = tempfile.mkdtemp(prefix="layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

#---- layers -------------------------------------------------------------------
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126, 7: 134}   # Metal1 .. TopMetal2
PIN, LABEL = 2, 25
# cut between metal n and n+1: layer, size, space, inset from the plate edge
CUT = {1: (19, 0.19, 0.29, 0.06), 2: (29, 0.19, 0.29, 0.06),
       3: (49, 0.19, 0.29, 0.06), 4: (66, 0.19, 0.29, 0.06),
       5: (125, 0.42, 0.50, 0.42), 6: (133, 0.90, 1.10, 0.50)}


def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """One block's top cell and the shapes drawn into it."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2, purpose=0):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layout.layer(layer, purpose)).insert(box)

    def wire(self, metal, x1, y1, x2, y2):
        self.rect(METAL[metal], x1, y1, x2, y2)

    def cuts(self, level, x1, y1, x2, y2):
        """As many cuts of one level as fit the box, centred in it."""
        layer, size, space, inset = CUT[level]
        pitch = size + space
        spans = []
        for low, high in ((x1, x2), (y1, y2)):
            room = high - low - 2 * inset
            if room < size - 1e-9:
                raise ValueError(f"{self.name}: no room for a cut of level {level} in {x1},{y1} {x2},{y2}")
            count = int((room + space + 1e-9) // pitch)
            spans.append((grid((low + high - count * pitch + space) / 2), count))
        (x0, nx), (y0, ny) = spans
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        """One box on every metal from low to high, with the cuts between."""
        for metal in range(low, high + 1):
            self.wire(metal, x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(level, x1, y1, x2, y2)

    def pin(self, metal, name, x1, y1, x2, y2):
        self.wire(metal, x1, y1, x2, y2)
        self.rect(METAL[metal], x1, y1, x2, y2, PIN)
        self.label(metal, name, (x1 + x2) / 2, (y1 + y2) / 2)

    def label(self, metal, name, x, y):
        """A net name on a metal, read by the extraction, with no pin shape."""
        text = db.DText(name, db.DTrans(grid(x), grid(y)))
        self.top.shapes(self.layout.layer(METAL[metal], LABEL)).insert(text)

    def device(self, pcell, x, y, rotate=0, mirror=False, **params):
        """A kit PCell placed with its origin at x, y."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            sys.exit(f"{self.name}: the kit has no PCell {pcell}")
        trans = db.DTrans(rotate, mirror, grid(x), grid(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def extent(self, cell, metal, x=0.0, y=0.0):
        """Box of a placed cell's shapes on one metal, moved to x, y."""
        box = db.Region(cell.begin_shapes_rec(self.layout.layer(METAL[metal], 0))).bbox()
        box = box.to_dtype(self.layout.dbu)
        return (x + box.left, y + box.bottom, x + box.right, y + box.top)

    def mim(self, x, y, side):
        """A cap_cmim with its lower left MIM corner at x, y; returns its top plate."""
        cell = self.device("cmim", x, y, w=f"{side}u", l=f"{side}u")
        return self.extent(cell, 6, x, y)

    def onto(self, plate, x1=None, y1=None, x2=None, y2=None):
        """TopMetal2 over part of a top plate, with TopVia2 down to it."""
        left, bottom, right, top = plate
        box = (left if x1 is None else x1, bottom if y1 is None else y1,
               right if x2 is None else x2, top if y2 is None else y2)
        self.wire(7, *box)
        self.cuts(6, *box)

    def resistor(self, kind, x, y, width, length):
        """An upright rppd or rsil; returns its lower and upper Metal1 terminals."""
        self.device(kind, x, y, w=f"{width}u", l=f"{length}u")
        reach = 0.43 if kind == "rppd" else 0.33
        inner = 0.13 if kind == "rppd" else 0.07
        return ((x + 0.02, y - reach, x + width - 0.02, y - inner),
                (x + 0.02, y + length + inner, x + width - 0.02, y + length + reach))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


#---- tracks and port pins -------------------------------------------------------
def port_tracks(drawing, block, tracks, spans, ports, probed, stems):
    """Metal3 tracks over the channel, with each port on a Metal2 stub.

    Each port leaves at the bottom edge, placed in the first column from the
    left end of its track that no lower stem crosses.
    """
    for net, (low, high) in tracks.items():
        start, end = spans[net]
        if start > end:
            sys.exit(f"{block}: net {net} has no stem")
        if net in ports:
            width = 1.6 if net == "vdda" else 0.8
            x = start
            while any(x1 - 0.5 < x + width and x - 0.5 < x2 and bottom < high for x1, x2, bottom in stems):
                x += 0.1
            drawing.wire(2, x, 0.0, x + width, high)
            drawing.cuts(2, x, low, x + width, high)
            drawing.pin(2, net, x, 0.0, x + width, 1.4)
            stems.append((x, x + width, 0.0))
            end = max(end, x + width)
        drawing.wire(3, start, low, end, high)
        if net in probed:
            drawing.label(3, net, (start + end) / 2, (low + high) / 2)
