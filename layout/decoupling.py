# ------------------------------------------------------------------------------
# decoupling.py   layout of the damped supply decoupling
# ------------------------------------------------------------------------------

from kit import Drawing, boxes, fit

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# Sizes in um, as in the schematic. Every capacitor finger is a device of its
# own, because the schematic gives them with m.

CAP       = ("nmosHV", 97.5, 5.00, 1)    # Xcap_h, one of 16
DAMP_H    = ("nmosHV", 487.5, 0.45, 5)   # Xres_h
DAMP_L    = ("nmosHV", 80.0, 0.45, 2)    # Xres_l
PER_GROUP = 4                            # capacitors between two tie columns
MIM       = (66.0, 48.0)                 # Xmim_l, w and l
MIMS      = 3

# ------------------------------------------------------------------------------
# Floorplan clearances
# ------------------------------------------------------------------------------
# The fingers stand upright in two rows, each row two groups of four
# capacitors between substrate tie columns, so every N+ area lies within 14 um
# of a tie. Xres_h closes the lower row and shares its first drain strip with
# the last capacitor. Xres_l closes the upper row. Gate bars run below, between
# and above the rows. The MIM capacitors stand on end above the array.

EDGE       = 0.30   # cell edge to a tie column's active, TGO.a
TIE        = 1.00   # tie column width, 1 um for NBL.a
TIE_GAP    = 0.50   # device active to tie active
TIE_END    = 0.50   # tie column end to a gate bar
BAR        = 0.36   # gate bar, poly
BAR_GAP    = 0.18   # active to gate bar
BAR_LOW    = 0.60   # ground band to the lower gate bar
DEVICE_GAP = 0.60   # capacitor active to Xres_l active
RAIL       = 2.00   # supply strap height, TopMetal1, as tall as a TopVia2 pad on TopMetal2
RAIL_LOW   = 0.50   # cell bottom to the ground strap
TM1_GAP    = 1.64   # supply strap to MIM top plate, TM1.b
MIM_GAP    = 1.20   # MIM to MIM, their Metal5 plates touch
LINE_GAP   = 0.30   # VDDH line to a damp_h stack, Metal3
PLATE_OVER = 0.45   # damp_h plate beyond its outer strips, Metal4
BRIDGE     = 20.00  # damp_h bridge over the middle tie column, under Slt.c's 30 um
STRAP      = 4.00   # VDDL strap width, TopMetal2
STRAP_IN   = 25.00  # VDDL strap centre to the right edge
STEP       = 2.00   # pitch of the strap stacks

draw = Drawing("decoupling")
rect, label, pcell, place, via_column = draw.rect, draw.label, draw.pcell, draw.place, draw.via_column

ACTIV, GATPOLY, CONT, METAL1 = draw.layers("Activ", "GatPoly", "Cont", "Metal1")
METAL2, METAL3, METAL4 = draw.layers("Metal2", "Metal3", "Metal4")
TOP_METAL1, TOP_METAL2, TOP_METAL1_PIN, TOP_METAL2_PIN = draw.layers(
    "TopMetal1", "TopMetal2", "TopMetal1.pin", "TopMetal2.pin")
THICK_OX = draw.layers("ThickGateOx")[0]


def stack(bottom, top_layer, x, y, columns, rows):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)


def column_stack(bottom, top_layer, x, y0, y1, columns=2):
    """A via stack centred on x, as many rows as fit between y0 and y1."""
    stack(bottom, top_layer, x, (y0 + y1) / 2, columns, fit(y1 - y0))


def supply(bottom, name, y0, y1):
    """A TopMetal1 strap across the cell over a band of the bottom metal, stacked every STEP."""
    rect(TOP_METAL1, 0, y0, cell_width, y1)
    count = int((cell_width - 2.0) / STEP) + 1
    start = (cell_width - (count - 1) * STEP) / 2
    for index in range(count):
        stack(bottom, "TopMetal1", start + index * STEP, (y0 + y1) / 2, 2, 3)
    label(TOP_METAL1_PIN, name, 0, y0, cell_width, y1)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


class Device:
    def __init__(self, kind, width, length, fingers):
        finger = round(width / fingers, 3)
        self.cell = pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
        active = max(boxes(self.cell, ACTIV), key=lambda box: box.area())
        self.strips = [box.center().x for box in boxes(self.cell, METAL1) if box.height() >= finger - 1e-6]
        self.gates = [box.center().x for box in boxes(self.cell, GATPOLY)]
        self.width = active.width()
        self.height = active.height()

    def put(self, x, y):
        """Active's lower left at (x, y); returns the strip and gate centres."""
        place(self.cell, x, y)
        return [x + strip for strip in self.strips], [x + gate for gate in self.gates]


cap = Device(*CAP)
damp_h = Device(*DAMP_H)
damp_l = Device(*DAMP_L)
if damp_h.height != cap.height or damp_l.height > cap.height / 2:
    draw.fail("Xres_h must be as tall as a capacitor and Xres_l at most half as tall")

# Neighbouring capacitors share a source-drain strip, so a group's active is
# one piece and the pitch is the active width less one strip.
pitch = cap.strips[1] - cap.strips[0]
group = PER_GROUP * pitch + (cap.width - pitch)

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

tie_x = [EDGE]
group_x = [EDGE + TIE + TIE_GAP]
tie_x.append(group_x[0] + group + TIE_GAP)
group_x.append(tie_x[1] + TIE + TIE_GAP)
damp_h_x = group_x[1] + PER_GROUP * pitch
damp_l_x = group_x[1] + group + DEVICE_GAP
right = max(damp_h_x + damp_h.width, damp_l_x + damp_l.width)
tie_x.append(right + TIE_GAP)
cell_width = tie_x[2] + TIE + EDGE

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

ground = (RAIL_LOW, RAIL_LOW + RAIL)
ground_band = (ground[0] + 0.1, ground[1] - 0.1)
bars = [ground_band[1] + BAR_LOW]
lower = bars[0] + BAR + BAR_GAP
bars.append(lower + cap.height + BAR_GAP)
upper = bars[1] + BAR + BAR_GAP
bars.append(upper + cap.height + BAR_GAP)
rows = (lower, upper)

# capacitors, both rows alike
cap_strips = {}
for bottom in rows:
    strips, cap_gates = set(), []
    for left in group_x:
        for position in range(PER_GROUP):
            placed, gates = cap.put(left + position * pitch, bottom)
            strips.update(round(x, 3) for x in placed)
            cap_gates += gates
    cap_strips[bottom] = sorted(strips)

damp_h_strips, damp_h_gates = damp_h.put(damp_h_x, lower)
damp_l_strips, damp_l_gates = damp_l.put(damp_l_x, upper)

# ------------------------------------------------------------------------------
# Gate bars
# ------------------------------------------------------------------------------
# Every capacitor gate is contacted at both ends, as the model's gate
# resistance assumes. The damping devices' gates reach a bar at one end or
# both and need no stack of their own.

first = cap_gates[0] - CAP[2] / 2
bar_reach = {
    bars[0]: (first, damp_h_gates[-1] + DAMP_H[2] / 2),
    bars[1]: (first, max(damp_h_gates[-1], damp_l_gates[-1]) + DAMP_H[2] / 2),
    bars[2]: (first, cap_gates[-1] + CAP[2] / 2),
}
for poly, (x0, x1) in bar_reach.items():
    rect(GATPOLY, x0, poly, x1, poly + BAR)
    count = int((x1 - x0 - 0.4) / 0.6) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.3
    for index in range(count):
        x = start + index * 0.6
        rect(CONT, x - 0.08, poly + 0.10, x + 0.08, poly + 0.26)
    rect(METAL1, x0, poly + 0.06, x1, poly + 0.30)
    for x in cap_gates:
        stack("Metal1", "Metal3", x, poly + 0.18, 4, 1)

# ------------------------------------------------------------------------------
# damp_h strips
# ------------------------------------------------------------------------------
# Every capacitor strip and every Xres_h drain rises to the damp_h plate on
# Metal4. Xres_h drains sit between its sources at 0.83 um, so they take a
# single column.

for bottom in rows:
    for x in cap_strips[bottom]:
        via_column(x, bottom, bottom + cap.height)
        column_stack("Metal2", "Metal4", x, bottom + 0.3, bottom + cap.height - 0.3)
for x in damp_h_strips[2::2]:
    via_column(x, lower, lower + cap.height)
    column_stack("Metal2", "Metal4", x, lower + 0.3, lower + cap.height - 0.3, columns=1)

# One plate over each group, because Metal4 wider than 30 um needs slits
# (Slt.c). A bridge in each row joins the two.
plates = []
for index in range(len(group_x)):
    strips = cap_strips[lower][index * (PER_GROUP + 1):(index + 1) * (PER_GROUP + 1)]
    plates.append((strips[0] - PLATE_OVER, strips[-1] + PLATE_OVER))
    rect(METAL4, plates[-1][0], lower + 0.1, plates[-1][1], upper + cap.height - 0.1)
rect(METAL4, plates[1][0], lower + 0.1, damp_h_strips[-2] + PLATE_OVER, lower + cap.height - 0.1)
for bottom in rows:
    middle = bottom + cap.height / 2
    rect(METAL4, plates[0][1] - 0.1, middle - BRIDGE / 2, plates[1][0] + 0.1, middle + BRIDGE / 2)

# ------------------------------------------------------------------------------
# Ground
# ------------------------------------------------------------------------------
# Tie columns and Xres_h sources run down to the ground band on Metal2. The
# Xres_l sources take the lower half of their strips and join the right tie
# column, and the drain takes the upper half up to the MIM plate.

rect(METAL2, 0, ground_band[0], cell_width, ground_band[1])
supply("Metal2", "vss", *ground)

tie_inset = TIE_END - BAR_GAP
tie = pcell("ptap1", w=f"{TIE}u", l=f"{round(cap.height - 2 * tie_inset, 3)}u")
tie_centres = [x + TIE / 2 for x in tie_x]
for bottom in rows:
    for x in tie_x:
        place(tie, x, bottom + tie_inset)
        via_column(x + TIE / 2, bottom + tie_inset, bottom + cap.height - tie_inset)
for x in tie_centres:
    rect(METAL2, x - 0.25, ground_band[0], x + 0.25, upper + cap.height - tie_inset)

for x in damp_h_strips[1::2]:
    via_column(x, lower, lower + cap.height)
    rect(METAL2, x - 0.15, ground_band[0], x + 0.15, lower + cap.height - 0.1)

middle = upper + damp_l.height / 2
for x in damp_l_strips[0::2]:
    via_column(x, upper, middle - 0.2)
rect(METAL2, damp_l_strips[0] - 0.15, upper + 0.1, tie_centres[2], middle - 0.3)

drain = damp_l_strips[1]
via_column(drain, middle + 0.2, upper + damp_l.height)
column_stack("Metal2", "Metal5", drain, middle + 0.4, upper + damp_l.height - 0.4)

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# Each stands on end, turned by 90 degrees, between the ground strap at the
# bottom edge and the VDDH strap at the top edge. The bottom plates touch and
# form one damp_l plate on Metal5, and a TopMetal2 strap joins the top plates.
# The strap lies right of the centre, which puts it over the top cell's VDDL
# trunk.

mim = pcell("cmim", w=f"{MIM[0]}u", l=f"{MIM[1]}u")
inset = boxes(mim, TOP_METAL1)[0].left
mim_bottom = ground[1] + TM1_GAP - inset
mim_top = mim_bottom + MIMS * MIM[0] + (MIMS - 1) * MIM_GAP
vddh = (mim_top - inset + TM1_GAP, mim_top - inset + TM1_GAP + RAIL)
vddh_band = (vddh[0] + 0.1, vddh[1] - 0.1)
if vddh[0] < bars[2] + BAR + 1.0:
    draw.fail("the VDDH strap does not clear the upper gate bar")

centre = cell_width / 2
strap = cell_width - STRAP_IN
for index in range(MIMS):
    y = mim_bottom + index * (MIM[0] + MIM_GAP)
    place(mim, centre + MIM[1] / 2, y, rotation=1)
    place(pcell("via_stack", b_layer="TopMetal1", t_layer="TopMetal2", vt2_columns=2, vt2_rows=20),
          strap, y + MIM[0] / 2)
rect(TOP_METAL2, strap - STRAP / 2, mim_bottom + inset, strap + STRAP / 2, mim_top - inset)
label(TOP_METAL2_PIN, "vddl", strap - STRAP / 2, mim_bottom + inset, strap + STRAP / 2, mim_top - inset)

# ------------------------------------------------------------------------------
# VDDH lines
# ------------------------------------------------------------------------------
# VDDH comes down from the top strap on Metal3 over each capacitor gate column
# to the lower gate bar.

line = pitch - 0.7 - 2 * LINE_GAP
for x in cap_gates:
    rect(METAL3, x - line / 2, bars[0] - 0.12, x + line / 2, vddh_band[1])
rect(METAL3, 0, vddh_band[0], cell_width, vddh_band[1])
supply("Metal3", "vddh", *vddh)

rect(THICK_OX, 0, 0, cell_width, vddh[1])

draw.write()
