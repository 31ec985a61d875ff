# ------------------------------------------------------------------------------
# kit.py   kit helpers shared by the block layouts
# ------------------------------------------------------------------------------

import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes each preprocessed module to a fixed name in
# the temporary folder and deletes it, so two layouts built at once (the fault
# builds of the sign-off run in parallel) remove each other's files. Each
# script gets a folder of its own for that import.
_PRIVATE = tempfile.mkdtemp(prefix="leeward-kit-")
tempfile.tempdir = _PRIVATE
import sg13g2_pycell_lib  # noqa: E402, F401
tempfile.tempdir = None
shutil.rmtree(_PRIVATE, ignore_errors=True)

GRID = 0.005

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":          (1, 0),
    "GatPoly":        (5, 0),
    "Cont":           (6, 0),
    "Metal1":         (8, 0),
    "Metal1.pin":     (8, 2),
    "Metal2":         (10, 0),
    "Metal2.pin":     (10, 2),
    "pSD":            (14, 0),
    "Via1":           (19, 0),
    "Metal3":         (30, 0),
    "Metal3.pin":     (30, 2),
    "NWell":          (31, 0),
    "ThickGateOx":    (44, 0),
    "Metal4":         (50, 0),
    "Metal5":         (67, 0),
    "TopMetal1":      (126, 0),
    "TopMetal1.pin":  (126, 2),
    "TopMetal2":      (134, 0),
    "TopMetal2.pin":  (134, 2),
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------


def snap(value):
    return round(value / GRID) * GRID


def fit(length):
    """Vias of 0.19 um at 0.41 um pitch that fit in a length."""
    return max(1, int((length - 0.1 + 0.22) / 0.41))


def boxes(cell, target):
    found = []
    shapes = cell.begin_shapes_rec(target)
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


def finger_width(width, fingers):
    """The finger width, or None where the PCells draw a broken device."""
    finger = round(width / fingers, 3)
    if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        return None
    return finger


def mos_shapes(cell, active, metal1, poly, finger):
    """Active box, source and drain strips and gates of a MOS PCell, in its own frame."""
    area = max(boxes(cell, active), key=lambda box: box.area())
    strips = [box for box in boxes(cell, metal1) if box.height() >= finger - 1e-6]
    return area, strips, boxes(cell, poly)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layers(self, *names):
        """Layer indexes, created in the order asked, which sets the order of the GDS records."""
        return [self.layout.layer(*LAYERS[name]) for name in names]

    def fail(self, message):
        sys.exit(f"{self.name}.py: {message}")

    def rect(self, target, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(target).insert(box)

    def label(self, target, name, x0, y0, x1, y1):
        self.rect(target, x0, y0, x1, y1)
        self.top.shapes(target).insert(db.DText(name, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))

    def pcell(self, name, **params):
        """Counts stay integers, which via_stack needs; sizes go as strings."""
        values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", values)
        if cell is None or cell.bbox().empty():
            self.fail(f"PCell {name} {values} was not drawn")
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, snap(x), snap(y))))

    def via_column(self, x, y0, y1):
        """Metal1 to Metal2 vias centred on x, as many as fit between y0 and y1."""
        rows = fit(y1 - y0)
        stack = self.pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=rows)
        if len(boxes(stack, self.layout.layer(*LAYERS["Via1"]))) != rows:
            self.fail(f"via_stack drew no {rows} vias")
        self.place(stack, x, (y0 + y1) / 2)

    def write(self):
        out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{self.name}.gds")
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.cleanup()
        self.layout.write(str(out))
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} x {box.height():.2f} um, {out}")
