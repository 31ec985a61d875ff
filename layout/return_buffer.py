# ------------------------------------------------------------------------------
# return_buffer.py   layout of the pad return buffer
# ------------------------------------------------------------------------------

from kit import Drawing, finger_width, mos_shapes, snap

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# Sizes in um, as in the schematic. The thick-gate inverter and the keeper take
# the left column and the restoring inverter the right one.

DEVICES = {
    #  name      pcell     w      l     ng
    "Xh_n":  ("nmosHV",  1.0,  0.45,  1),
    "Xh_p":  ("pmosHV", 12.0,  0.40,  2),
    "Xl_n":  ("nmos",    3.0,  0.13,  1),
    "Xl_p":  ("pmos",    1.5,  0.13,  1),
    "Xk_rb": ("nmosHV",  0.8,  0.45,  1),
}

# ------------------------------------------------------------------------------
# Floorplan clearances
# ------------------------------------------------------------------------------

RAIL      = 2.0    # supply strap height, Metal1 and Metal2
TAP       = 1.0    # tap diffusion height, 1 um for NBL.a
TAP_INSET = 0.70   # tap end to cell edge, for NW.e1
ROW_GAP   = 0.40   # active to rail
HV_WELL   = 0.62   # NWell to thick-gate active, NW.c1 and NW.d1
LV_WELL   = 0.31   # NWell to thin-gate active, NW.c and NW.d
TGO_SPACE = 0.27   # thick-oxide edge to thin-gate active, TGO.b
TRACK     = 0.24   # rb track height, Metal1
PIN       = 0.50   # pad strap width, Metal2
PIN_GAP   = 0.40   # pad strap ends to the rails
MARGIN    = 0.60   # thin-gate active to cell edge

draw = Drawing("return_buffer")
rect, label, pcell, place, via_column = draw.rect, draw.label, draw.pcell, draw.place, draw.via_column

ACTIV, GATPOLY, CONT = draw.layers("Activ", "GatPoly", "Cont")
METAL1, VIA1, METAL2 = draw.layers("Metal1", "Via1", "Metal2")
METAL2_PIN, NWELL, THICK_OX = draw.layers("Metal2.pin", "NWell", "ThickGateOx")


def contact(x, y):
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


class Device:
    def __init__(self, name):
        kind, width, length, fingers = DEVICES[name]
        finger = finger_width(width, fingers)
        if finger is None:
            draw.fail(f"{name} needs fingers of at least 0.3 um on a 10 nm grid")
        self.cell = pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
        self.active, self.strips, self.gates = mos_shapes(self.cell, ACTIV, METAL1, GATPOLY, finger)
        self.width = self.active.width()
        self.height = self.active.height()

    def put(self, x, y):
        """Place with the active's lower left at (x, y); strips become absolute boxes."""
        place(self.cell, x, y)
        self.x, self.y, self.top = x, y, y + self.height
        self.strips = [box.moved(x, y) for box in self.strips]
        self.gates = [box.moved(x, y) for box in self.gates]
        return self


hv_nmos, hv_pmos, lv_nmos, lv_pmos, keeper = (Device(name) for name in DEVICES)

# ------------------------------------------------------------------------------
# Rows and columns
# ------------------------------------------------------------------------------
# One flat NWell edge runs across both columns, so the gap at the edge is set
# by the well rules of each column. The rb track passes along that edge.

well_bottom = RAIL + ROW_GAP + lv_nmos.height + LV_WELL
hv_n_bottom = well_bottom - HV_WELL - hv_nmos.height
hv_p_bottom = well_bottom + HV_WELL
lv_n_bottom = well_bottom - LV_WELL - lv_nmos.height
lv_p_bottom = well_bottom + LV_WELL
vddl_bottom = max(hv_p_bottom + hv_pmos.height, lv_p_bottom + lv_pmos.height) + ROW_GAP
cell_top    = vddl_bottom + RAIL + 0.2
if hv_n_bottom < RAIL + ROW_GAP or 2 * LV_WELL < TRACK + 2 * 0.18:
    draw.fail("the rows do not fit around the well edge")

# keeper under Xh_n, its gate contact 0.24 above the rail for M1.e
keeper_gate   = RAIL + 0.24 + 0.12
keeper_bottom = keeper_gate + 0.36
if keeper_bottom + keeper.height + 0.36 > hv_n_bottom - 0.18:
    draw.fail("the keeper does not fit under Xh_n")

# the pmosHV PCell draws its NWell and thick oxide HV_WELL beyond the active
hv_x        = HV_WELL
thick_right = hv_x + hv_pmos.width + HV_WELL
lv_x        = thick_right + TGO_SPACE
cell_width  = lv_x + max(lv_nmos.width, lv_pmos.width) + MARGIN

hv_nmos.put(hv_x, hv_n_bottom)
hv_pmos.put(hv_x, hv_p_bottom)
keeper.put(hv_x, keeper_bottom)
lv_nmos.put(lv_x, lv_n_bottom)
lv_pmos.put(lv_x, lv_p_bottom)


def to_rail(strip, y0, y1):
    x = strip.center().x
    rect(METAL1, x - 0.08, y0, x + 0.08, y1)


# ------------------------------------------------------------------------------
# Thick-gate inverter
# ------------------------------------------------------------------------------

to_rail(hv_nmos.strips[0], RAIL, hv_nmos.y)
for strip in hv_pmos.strips[0::2]:
    to_rail(strip, hv_pmos.top, vddl_bottom)

# Every gate meets one poly bar under the pMOS. Its contacts stay left of the
# drains, because rb crosses the bar on Metal1.
bar = (hv_pmos.gates[0].bottom - 0.36, hv_pmos.gates[0].bottom)
rect(GATPOLY, hv_x - 0.50, bar[0], hv_pmos.gates[-1].right, bar[1])
for gate in hv_nmos.gates:
    rect(GATPOLY, gate.left, gate.top, gate.right, bar[1])
for x in (hv_x - 0.06, hv_x + 0.34):
    contact(x, sum(bar) / 2)
rect(METAL1, PIN / 2 - 0.145, bar[0] + 0.06, hv_x + 0.49, bar[1] - 0.06)
place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), PIN / 2, sum(bar) / 2)

# drains joined across the well edge
hv_drains = (hv_nmos.strips[1], hv_pmos.strips[1])
jog_left = min(strip.left for strip in hv_drains)
rect(METAL1, jog_left, hv_nmos.top, max(strip.right for strip in hv_drains), hv_pmos.y)

# ------------------------------------------------------------------------------
# Keeper
# ------------------------------------------------------------------------------
# Its strips line up with those of Xh_n, so the source sits on Xh_n's source
# line and the drain joins rb straight up. The gate is contacted below the
# active, clear of the source line, and reaches ret on Metal2.

keeper_drain = keeper.strips[1]
rect(METAL1, keeper_drain.left, keeper.top, keeper_drain.right, hv_nmos.y)
keeper_poly = keeper.gates[0]
rect(GATPOLY, keeper_poly.left, keeper_gate - 0.18, keeper_poly.right, keeper_gate + 0.18)
contact(keeper_poly.center().x, keeper_gate)
rect(METAL1, keeper_poly.center().x - 0.135, keeper_gate - 0.12, keeper_drain.center().x + 0.145, keeper_gate + 0.12)
place(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), keeper_drain.center().x, keeper_gate)

# ------------------------------------------------------------------------------
# Restoring inverter
# ------------------------------------------------------------------------------

to_rail(lv_nmos.strips[0], RAIL, lv_nmos.y)
to_rail(lv_pmos.strips[0], lv_pmos.top, vddl_bottom)
drain = lv_nmos.strips[1]
rect(METAL1, drain.left, lv_nmos.top, drain.right, lv_pmos.y)

# one gate line through the well gap, contacted on a head at its left
gate = lv_nmos.gates[0]
rect(GATPOLY, gate.left, gate.top, gate.right, lv_pmos.gates[0].bottom)
rect(GATPOLY, gate.left - 0.33, well_bottom - 0.15, gate.right, well_bottom + 0.15)
contact(gate.left - 0.18, well_bottom)

# rb track from the thick-gate drains to the head
rect(METAL1, jog_left, well_bottom - TRACK / 2, gate.left - 0.03, well_bottom + TRACK / 2)

# ------------------------------------------------------------------------------
# Supplies and wells
# ------------------------------------------------------------------------------

tap = snap(cell_width - 2 * TAP_INSET)
place(pcell("ptap1", w=f"{tap}u", l=f"{TAP}u"), TAP_INSET, (RAIL - TAP) / 2)
place(pcell("ntap1", w=f"{tap}u", l=f"{TAP}u"), TAP_INSET, vddl_bottom + (RAIL - TAP) / 2)
columns = int((cell_width - 0.8) / 0.82) + 1
for bottom, name in ((0.0, "vss"), (vddl_bottom, "vddl")):
    rect(METAL1, 0, bottom, cell_width, bottom + RAIL)
    rect(METAL2, 0, bottom, cell_width, bottom + RAIL)
    for column in range(columns):
        via_column(cell_width / 2 + (column - (columns - 1) / 2) * 0.82, bottom + 0.2, bottom + RAIL - 0.2)
    label(METAL2_PIN, name, 0, bottom, cell_width, bottom + RAIL)

rect(NWELL, 0, well_bottom, cell_width, cell_top)

# The rails keep thick oxide over their taps, like those of the level shifter,
# and it stays TGO_SPACE clear of the thin-gate actives.
rect(THICK_OX, 0, 0, thick_right, cell_top)
rect(THICK_OX, 0, 0, cell_width, RAIL)
rect(THICK_OX, 0, vddl_bottom, cell_width, cell_top)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

rect(METAL2, 0, RAIL + PIN_GAP, PIN, vddl_bottom - PIN_GAP)
label(METAL2_PIN, "pad", 0, RAIL + PIN_GAP, PIN, vddl_bottom - PIN_GAP)

for device in (lv_nmos, lv_pmos):
    via_column(device.strips[1].center().x, device.y, device.top)
ret_left = drain.center().x - 0.1
rect(METAL2, ret_left, keeper_gate - 0.1, cell_width, lv_pmos.top)
rect(METAL2, keeper.strips[1].center().x, keeper_gate - 0.1, ret_left, keeper_gate + 0.1)
label(METAL2_PIN, "ret", cell_width - PIN, lv_nmos.y, cell_width, lv_pmos.top)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

draw.write()
