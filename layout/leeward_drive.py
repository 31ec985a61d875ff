# ------------------------------------------------------------------------------
# leeward_drive.py   top cell of the level-shifting output driver
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from kit import db

# ------------------------------------------------------------------------------
# Floorplan clearances
# ------------------------------------------------------------------------------
# The blocks stack on one vertical axis, the centre line of the level shifter:
# predriver (turned so that its outputs face up), level shifter, output stage,
# and the decoupling on top of the stage. The return buffer sits left of the
# stage beside the pad strap.

ENTRY      = 2.00   # cell bottom to the predriver's input edge, holds the ret return
TRACK      = 0.30   # signal wire width
TRACK_STEP = 0.60   # predriver top to the inp track, to the inp_b track, to the shifter
COLUMN_IN  = 0.50   # shifter edge to the inp_b column centre
COLUMN_OUT = 1.20   # shifter edge to the inp column centre
STAGE_GAP  = 1.50   # shifter top to stage bottom, NW.f1 and TM1.b between the straps
OUT_RUN    = 0.64   # stage edge to the out column centre
OUT_TAP    = 0.45   # out strap end to its riser stack centre
OUT_WIRE   = 0.20   # out and out_n width, Metal4 minimum, for the least load
RETURN_GAP = 3.30   # stage edge to return buffer, NWell of two supplies
RETURN_UP  = 9.27   # stage bottom to return buffer bottom, pad pin level with the pad plate
RET_LOW    = 1.00   # ret return track centre above the cell bottom
RAIL       = 2.00   # TopMetal1 strap height
TRUNK      = 4.50   # TopMetal2 trunk width, under TM2.bR's 5 um
STACK_STEP = 2.00   # pitch of the via stacks along a rail
PIN        = 1.00   # supply pin depth at the top edge
DROP       = 3.90   # TopMetal1 patch height under a trunk, two rows of TopVia2
GRID       = 0.005

BUILD = Path(sys.argv[1]).parent if len(sys.argv) > 1 else Path("build/layout")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("leeward_drive")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


METAL1, METAL2, METAL3, METAL4 = layer(8), layer(10), layer(30), layer(50)
TOP_METAL1, TOP_METAL2 = layer(126), layer(134)
PIN_LAYERS = {10: layer(10, 2), 30: layer(30, 2), 134: layer(134, 2)}


def snap(value):
    return round(value / GRID) * GRID


def rect(target, x0, y0, x1, y1):
    top.shapes(target).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def label(number, name, x0, y0, x1, y1):
    rect(PIN_LAYERS[number], x0, y0, x1, y1)
    top.shapes(PIN_LAYERS[number]).insert(db.DText(name, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))


def pcell(name, **params):
    """Counts stay integers, which via_stack needs; sizes go as strings."""
    values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None or cell.bbox().empty():
        sys.exit(f"leeward_drive.py: PCell {name} {values} was not drawn")
    return cell


def stack(bottom, top_layer, x, y, columns=1, rows=1, top_columns=1, top_rows=1):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows,
                 vt1_columns=top_columns, vt2_columns=top_columns, vt2_rows=top_rows)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def wire(target, points, width=TRACK):
    """Manhattan wire through the points, square ends."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(target, min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2, max(y0, y1) + width / 2)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------


class Block:
    """A leaf GDS copied in as one cell, with its labelled ports."""

    def __init__(self, name):
        path = BUILD / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"leeward_drive.py: {path} is missing, build the leaf cells first")
        source = db.Layout()
        source.read(str(path))
        leaf = source.top_cell()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(leaf)
        self.box = leaf.dbbox()

        # each port is the pin box under its text
        self.local = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 2:
                continue
            pins = [shape.dbbox() for shape in leaf.shapes(index).each() if shape.is_box() or shape.is_polygon()]
            for shape in leaf.shapes(index).each():
                if shape.is_text():
                    point = shape.dtext.trans.disp.to_p()
                    found = [box for box in pins if box.contains(point)]
                    if found:
                        self.local.setdefault(shape.dtext.string, []).append((info.layer, found[0]))

    def put(self, trans):
        top.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        self.trans = trans
        self.bbox = self.box.transformed(trans)
        return self

    def shapes(self, number):
        """Merged boxes of one drawing layer, in the top cell."""
        region = db.Region(self.cell.begin_shapes_rec(layer(number)))
        return [poly.bbox().to_dtype(layout.dbu).transformed(self.trans) for poly in region.merged().each()]

    def port(self, name, number):
        """Pin box of a port on a metal, in the top cell; the lowest one of a split port."""
        boxes = sorted((box.transformed(self.trans) for found, box in self.local.get(name, []) if found == number),
                       key=lambda box: (box.bottom, box.left))
        if not boxes:
            sys.exit(f"leeward_drive.py: {self.cell.name} has no port {name} on layer {number}")
        return boxes[0]


predriver = Block("predriver")
shifter = Block("level_shifter")
stage = Block("output_stage")
returner = Block("return_buffer")
decoupling = Block("decoupling")

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The predriver is mirrored about the diagonal, so its inputs face down, its
# outputs face up and its own mirror line lies on the shifter's centre line.

predriver.put(db.DTrans(db.DTrans.M45, 0.0, ENTRY))
pre_top = predriver.bbox.top
inp_track = pre_top + TRACK_STEP
inp_b_track = inp_track + TRACK_STEP
shifter.put(db.DTrans(0.0, inp_b_track + TRACK_STEP))
stage.put(db.DTrans(-stage.box.center().x, shifter.bbox.top + STAGE_GAP))
cell_right = stage.bbox.right + OUT_RUN + 0.8

# pad pin towards the stage
returner.put(db.DTrans(db.DTrans.M90, stage.bbox.left - RETURN_GAP, stage.bbox.bottom + RETURN_UP))

# The decoupling abuts the stage's pad edge. It keeps to the width of the
# blocks below and is moved as far left as needed for its VDDL strap to meet
# the VDDL trunk on the centre line.
vddl_strap = decoupling.local["vddl"][0][1]
decoupling_left = max(returner.bbox.left, min(-vddl_strap.center().x, cell_right - decoupling.box.width()))
decoupling.put(db.DTrans(decoupling_left, stage.bbox.top))
cell_top = decoupling.bbox.top

# ------------------------------------------------------------------------------
# Predriver to shifter
# ------------------------------------------------------------------------------
# The two sides are mirror images, so inp and inn have one length and one
# layer, since their skew is duty-cycle distortion. Each neutralizing input
# stays on its own side, inside its input, and crosses it once at the gate stub.

for side, (gate, plate) in ((1, ("inp", "inp_b")), (-1, ("inn", "inn_b"))):
    gate_out = predriver.port(gate, 10)
    plate_out = predriver.port(plate, 30)
    gate_in = shifter.port(gate, 8)
    plate_in = shifter.port(plate, 30)
    edge = shifter.bbox.right if side > 0 else shifter.bbox.left
    gate_column = edge + side * COLUMN_OUT
    plate_column = edge + side * COLUMN_IN

    # input on Metal2, outer column
    gate_x, gate_y = gate_out.center().x, gate_in.center().y
    wire(METAL2, [(gate_x, gate_out.bottom), (gate_x, inp_track), (gate_column, inp_track), (gate_column, gate_y)])
    stack("Metal1", "Metal2", gate_column, gate_y)
    rect(METAL1, edge - side * 0.05, gate_in.bottom, gate_column + side * 0.15, gate_in.top)

    # neutralizing input on Metal3, inner column
    plate_x, plate_y = plate_out.center().x, plate_in.center().y
    wire(METAL3, [(plate_x, plate_out.bottom), (plate_x, inp_b_track), (plate_column, inp_b_track),
                  (plate_column, plate_y), (edge - side * 0.05, plate_y)])

# ------------------------------------------------------------------------------
# Shifter to stage
# ------------------------------------------------------------------------------
# Minimum-width Metal4 from the outer end of each drain strap, past the stage
# edge and up to its input, because every femtofarad here is delay.

for side, (drain, gate) in ((-1, ("out", "in_p")), (1, ("out_n", "in_n"))):
    strap = shifter.port(drain, 10)
    pin = stage.port(gate, 8)
    riser_x = (strap.left if side < 0 else strap.right) - side * OUT_TAP
    riser_y = strap.center().y
    edge = stage.bbox.left if side < 0 else stage.bbox.right
    column = edge + side * OUT_RUN
    gate_y = pin.center().y

    stack("Metal2", "Metal4", riser_x, riser_y, columns=2, rows=2)
    wire(METAL4, [(riser_x, riser_y), (column, riser_y), (column, gate_y)], OUT_WIRE)
    stack("Metal1", "Metal4", column, gate_y, rows=3)
    rect(METAL1, column, pin.bottom, edge - side * 0.05, pin.top)

# ------------------------------------------------------------------------------
# Pad to return buffer and ret back
# ------------------------------------------------------------------------------

# pad plate to return buffer
pad_pin = returner.port("pad", 10)
pad_y = pad_pin.top - 0.35
stack("Metal2", "Metal3", pad_pin.center().x, pad_y, rows=2)
rect(METAL3, pad_pin.left, pad_y - 0.25, stage.bbox.left + 1.5, pad_y + 0.25)

# ret down the left edge and along the bottom
ret_pin = returner.port("ret", 10)
ret_port = predriver.port("ret", 10)
ret_x = ret_pin.center().x
stack("Metal2", "Metal3", ret_x, ret_pin.center().y, rows=2)
wire(METAL3, [(ret_x, ret_pin.center().y), (ret_x, RET_LOW), (ret_port.center().x, RET_LOW)])
stack("Metal2", "Metal3", ret_port.center().x, RET_LOW)

# input ports at the bottom edge
for name in ("din", "test_en", "ret"):
    pin = predriver.port(name, 10)
    rect(METAL2, pin.left, 0, pin.right, pin.top)
    label(10, name, pin.left, 0, pin.right, TRACK)

# ------------------------------------------------------------------------------
# Supply trunks and straps
# ------------------------------------------------------------------------------
# Each supply runs up a TopMetal2 trunk, over the decoupling, to its pin at the
# top edge. TopMetal1 straps over the block rails reach the trunks. The VDDH
# trunk starts at the shifter's strap, above the out wire, because a crossing
# there would load out and not out_n.

cell_left = min(returner.bbox.left, stage.bbox.left)
trunks = {
    "vss":  (cell_left + 0.04, cell_left + 0.04 + TRUNK),
    "vddh": (stage.bbox.left + 1.46, stage.bbox.left + 1.46 + TRUNK - 0.5),
    "vddl": (-2.0, 2.0),
}
trunk_bottom = {"vss": 0.0, "vddh": shifter.port("vddh", 10).bottom, "vddl": 0.0}
for name, (x0, x1) in trunks.items():
    rect(TOP_METAL2, x0, trunk_bottom[name], x1, cell_top)
    label(134, name, x0, cell_top - PIN, x1, cell_top)


def drop(net, y0, y1, grow=0.0):
    """TopVia2 where a strap meets its trunk; grow > 0 extends the strap up under the trunk, < 0 down."""
    x0, x1 = trunks[net]
    if grow > 0:
        y1 = y0 + grow
    elif grow < 0:
        y0 = y1 + grow
    if grow:
        rect(TOP_METAL1, x0, y0, x1, y1)
    rows = 2 if y1 - y0 >= DROP - 1e-6 else 1
    stack("TopMetal1", "TopMetal2", (x0 + x1) / 2, (y0 + y1) / 2, top_columns=2, top_rows=rows)


def stacks(bottom, y, rows, x_from, x_to, columns=2):
    """Stacks up to TopMetal1 along a rail, centred on y."""
    count = int((x_to - x_from) / STACK_STEP + 1e-6) + 1
    for index in range(count):
        stack(bottom, "TopMetal1", x_from + index * STACK_STEP, y, columns=columns, rows=rows)


def strap(net, x0, x1, y0, y1, grow=0.0):
    """A TopMetal1 strap over a rail, joined to its trunk."""
    rect(TOP_METAL1, x0, y0, x1, y1)
    drop(net, y0, y1, grow)


# predriver ground, on its Metal3 join
bar_y = ENTRY + 0.55
strap("vss", trunks["vss"][0], predriver.bbox.right, bar_y - RAIL / 2, bar_y + RAIL / 2, DROP)
stacks("Metal3", bar_y, 1, predriver.bbox.left + 1.0, predriver.bbox.right - 1.0, columns=3)

# predriver VDDL, between Metal3 crossings
rail = predriver.port("vddl", 10)
crossings = sorted((box.bottom, box.top) for box in predriver.shapes(30) if box.left < -0.5 and box.right > 0.5)
edges = [rail.bottom] + [edge for crossing in crossings for edge in crossing] + [rail.top]
gap = max(zip(edges[0::2], edges[1::2]), key=lambda pair: pair[1] - pair[0])
stack("Metal2", "TopMetal2", rail.center().x, sum(gap) / 2, columns=2, rows=2)

# The shifter's ground strap crosses the inp columns too, so that the inp and
# inn columns each pass under it once.
for net, reach, grow in (("vss", shifter.bbox.right + COLUMN_OUT + 0.8, DROP), ("vddh", shifter.bbox.right, -DROP)):
    rail = shifter.port(net, 10)
    strap(net, trunks[net][0], reach, rail.bottom, rail.top, grow)
    stacks("Metal2", rail.center().y, 3, shifter.bbox.left + 1.0, shifter.bbox.right - 1.0)

# The stage's final NMOS source plate covers the right end of both rails on
# Metal4, over its own Via3 arrays. Ground stacks there start on the plate,
# and VDDH stacks keep to the left of it.
plate_left = min(box.left for box in stage.shapes(50))

# The stage's ground strap crosses out_n's column as well as out's.
rail = stage.port("vss", 30)
strap("vss", trunks["vss"][0], cell_right, rail.bottom, rail.top, DROP)
stacks("Metal3", rail.center().y, 3, stage.bbox.left + 0.8, plate_left - 1.0)
stacks("Metal4", rail.center().y, 3, plate_left + 1.0, stage.bbox.right - 0.8)

rail = stage.port("vddh", 30)
strap("vddh", stage.bbox.left, plate_left - 0.6, rail.bottom, rail.top, DROP)
stacks("Metal3", rail.center().y, 3, stage.bbox.left + 0.8, plate_left - 1.0)

# return buffer
rail = returner.port("vss", 10)
stack("Metal2", "TopMetal2", sum(trunks["vss"]) / 2 + 0.6, rail.center().y, columns=2, rows=3)
rail = returner.port("vddl", 10)
rect(TOP_METAL1, returner.bbox.left, rail.bottom, trunks["vddl"][1], rail.top)
for x in (returner.bbox.left + 1.4, returner.bbox.right - 1.4):
    stack("Metal2", "TopMetal1", x, rail.center().y, columns=2, rows=3)
drop("vddl", rail.bottom, rail.top)

# decoupling, VDDL by overlap of trunk and strap
for net in ("vss", "vddh"):
    rail = decoupling.port(net, 126)
    drop(net, rail.bottom, rail.top)

# ------------------------------------------------------------------------------
# Pad
# ------------------------------------------------------------------------------
# The decoupling covers the stage's pad edge, so the pad pin is taken out to
# the right edge on Metal3.

pad_strap = stage.port("pad", 30)
rect(METAL3, pad_strap.right - 1.0, pad_strap.top - 1.5, cell_right, pad_strap.top - 0.2)
label(30, "pad", cell_right - TRACK, pad_strap.top - 1.5, cell_right, pad_strap.top - 0.2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/leeward_drive.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.cleanup()
layout.write(str(out))
box = top.dbbox()
print(f"leeward_drive: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, {out}")
